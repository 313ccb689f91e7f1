lomvco startup: enable edge with +1 mV and -1 mV on the tank
* =============================================================================
*  startup.sp  start-up time, settled ripple and phase against the start
* =============================================================================
* Code 3 at vtune 1.0 V has the least gm margin: the high tank loss of the
* lower bands with the 3.4 mA tail. The kick charges the tank to 0.9 to 1 mV
* (0.8 pF differential at code 3), en rises in 100 ps from 20 ps.

.param code=3 vt=1.0 en0=0 ten=20p kick=0.8f
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.p xdut.n outp outn en
tran 2p 120n 0 2p
wrdata startup_plus.txt v(xdut.p) v(xdut.n) v(outp) v(outn) v(en)
rusage tranpoints trantime

alterparam kick = -0.8e-15
reset
tran 2p 120n 0 2p
wrdata startup_minus.txt v(xdut.p) v(xdut.n) v(outp) v(outn) v(en)
rusage tranpoints trantime
.endc
.end
