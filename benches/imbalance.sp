lomvco imbalance: single-ended swings at the divider input under mismatch
* =============================================================================
*  imbalance.sp  one mismatch sample at code 4 and vtune 0.6 V
* =============================================================================

.param code=4 vt=0.6 en0=1 ten=10p kick=0.6p
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 2p 10n 5n 2p
wrdata imbalance.txt v(outp) v(outn)
rusage tranpoints trantime
.endc
.end
