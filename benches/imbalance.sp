lomvco imbalance: single-ended swings at the divider input and prescaler quadrature under mismatch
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
save outp outn xdiv.outi_p xdiv.outi_n xdiv.outq_p xdiv.outq_n
tran 2p 10n 5n 2p
wrdata imbalance.txt v(outp) v(outn) v(xdiv.outi_p) v(xdiv.outi_n) v(xdiv.outq_p) v(xdiv.outq_n)
rusage tranpoints trantime
.endc
.end
