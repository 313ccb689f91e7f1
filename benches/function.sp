lomvco function: whole VCO at code 4 and vtune 0.6 V into the divider input
* =============================================================================
*  function.sp  oscillation and swing at the divider input
* =============================================================================

.param code=4 vt=0.6 en0=1 ten=10p kick=0.6p
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xdut.p xdut.n vdd i(vvdd)
tran 2p 10n 5n 2p
wrdata function.txt v(outp) v(outn) v(xdut.p) v(xdut.n) v(vdd) i(vvdd)
rusage tranpoints trantime
.endc
.end
