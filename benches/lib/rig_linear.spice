* =============================================================================
*  rig_linear.spice  lomvco into a linear divider input, for AC and noise
* =============================================================================
* AC and .noise runs linearise at the operating point, where a CML latch sits
* balanced and says nothing of its clocked load, so these benches keep the
* lumped divider input. The deck sets code, vt, en0, ten and kick.

.include spice/lomvco_core.spice
.include spice/lomvco_ind.spice
.include spice/lomvco.spice
.include benches/lib/divider_input.spice
.include benches/lib/sources.spice

* the VCO and its load
xdut    vdd 0 ibias en b2 b1 b0 vtune outp outn   lomvco
xdiv    outp outn vddb 0                          divider_input

* differential kick, as in rig.spice
ikick   xdut.n xdut.p pulse(0 {kick/10p} 0 1p 1p 9p 1)
