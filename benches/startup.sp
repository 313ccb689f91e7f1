lomvco startup: enable edge with +1 mV and -1 mV on the tank
* =============================================================================
*  startup.sp  start-up time, settled ripple and phase against the start
* =============================================================================
* Code 7 at vtune 1.0 V starts slowest: its gm margin is the least (2.68
* against 2.84 for code 3 at ss_hot) and its tail waits for the b2 segment.
* The kick charges the tank to just under 1 mV (1.05 to 1.15 pF differential
* at code 7), en rises in 100 ps from 20 ps.
* The last run opens ibias: the sink's reference is set to zero, so the pin
* sees the off sink's leakage alone. The tail must then start once and stay
* off, so its supply current is read from 60 to 200 ns, which holds three or
* more of the 15 to 40 ns bursts of a kick loop. Nothing oscillates there, so
* it runs at a 50 ps step.

.param code=7 vt=1.0 en0=0 ten=20p kick=1.0f
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.p xdut.n outp outn en ibias vvdd#branch
tran 2p 120n 0 2p
wrdata startup_plus.txt v(xdut.p) v(xdut.n) v(outp) v(outn) v(en)
rusage tranpoints trantime

alterparam kick = -1.0e-15
reset
tran 2p 120n 0 2p
wrdata startup_minus.txt v(xdut.p) v(xdut.n) v(outp) v(outn) v(en)
rusage tranpoints trantime

alterparam kick = 0
reset
alter iref dc = 0
tran 50p 200n 0 50p
wrdata startup_open.txt i(vvdd) v(ibias) v(en) v(xdut.p) v(xdut.n)
rusage tranpoints trantime
.endc
.end
