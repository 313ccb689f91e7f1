lomvco tuneport: fine gate settling, tuning slope, FM noise and load of the gate bias
* =============================================================================
*  tuneport.sp  vtune step of 50 mV about 0.6 V at code 4
* =============================================================================

.param code=4 vt=0.575 en0=1 ten=10p kick=0.6p
.include benches/lib/rig_linear.spice
.option method=gear reltol=1e-4
.ic v(xdut.xfine.gp)={vt + 0.1} v(xdut.xfine.gn)={vt + 0.1}

* mean of the two gates for .noise: noiseless, 2 Gohm of load on each gate
rmeanp  xdut.xfine.gp  gmean  1g  noisy=0
rmeann  xdut.xfine.gn  gmean  1g  noisy=0

* vtune is driven through 50 ohm in place of the rig's 10 kohm, which with the
* port's 5 pF would measure its own 50 ns and not the port's. The gates start
* 100 mV high, which the kick's common-mode drop of the tank takes away, and the
* step comes at 24 ns, once they have settled.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter rvt = 50

* gate bias noise at the mean of the gates
noise v(gmean) vvdd dec 1 1meg 10meg 1
setplot previous
wrdata tuneport_noise.txt onoise_n.xdut.xfine.xrp.nr1 onoise_n.xdut.xfine.xrn.nr1
destroy all

* settled at 0.575 V, step to 0.625 V, settled again
save xdut.p xdut.n vtune xdut.xfine.gp xdut.xfine.gn @n.xdut.xfine.xrp.nr1[power] @n.xdut.xfine.xrn.nr1[power]
alter @vvt[pwl] = [ 0 0.575 24n 0.575 24.1n 0.625 ]
tran 2p 64n 0 2p
wrdata tuneport_step.txt v(xdut.p) v(xdut.n) v(vtune) v(xdut.xfine.gp) v(xdut.xfine.gn) @n.xdut.xfine.xrp.nr1[power] @n.xdut.xfine.xrn.nr1[power]
rusage tranpoints trantime
.endc
.end
