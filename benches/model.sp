lomvco model: settled transistor frequency at the model's fit and check points
* =============================================================================
*  model.sp  settled transients for the model's fit and check
* =============================================================================
* The runs are band's: the fine gates start 100 mV above vtune, vtune is
* driven through 50 ohm, and each run reads 16 to 20 ns. benches/model.py
* writes one block a point in place of the points line below.

.param code=0 vset=0.6 en0=1 ten=10p kick=0.6p
.param vt={vset}
.param gate_lead=0.1
.include benches/lib/rig.spice
.option method=gear reltol=1e-4
.ic v(xdut.xfine.gp)={vt + gate_lead} v(xdut.xfine.gn)={vt + gate_lead}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.p xdut.n vtune xdut.xfine.gp xdut.xfine.gn

* points
.endc
.end
