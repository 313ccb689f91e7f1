* =============================================================================
*  rig.spice  lomvco driving the prescaler, for transient benches
* =============================================================================
* The deck sets code, vt, en0, ten and kick (differential charge injected at
* t = 0, in coulombs) before including this file.

.include spice/lomvco_core.spice
.include spice/lomvco_ind.spice
.include spice/lomvco.spice
.include benches/lib/prescaler_load.spice
.include benches/lib/sources.spice

* the VCO and its load
xdut    vdd 0 ibias en b2 b1 b0 vtune outp outn   lomvco
xdiv    outp outn vdd_div 0 ibias_div en          prescaler_load

* differential kick: charge kick moved from n to p in 10 ps at t = 0. The
* tank nodes are reached by their flattened names, so the IP keeps its ports.
ikick   xdut.n xdut.p pulse(0 {kick/10p} 0 1p 1p 9p 1)

* A symmetric latch holds its balanced operating point under a clock, where
* mismatch and noise would tip it, so each run starts it tipped.
.ic v(xdiv.outi_p)={vdd_div} v(xdiv.outi_n)={vdd_div - 0.4}
