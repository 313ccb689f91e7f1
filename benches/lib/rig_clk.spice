* =============================================================================
*  rig_clk.spice  the whole circuit, lomvco_clk, in its surroundings
* =============================================================================
* The deck sets code, vt, en0, ten and kick before including this file.

.include spice/lomvco_core.spice
.include spice/lomvco_ind.spice
.include spice/lomvco.spice
.include spice/lomvco_div.spice
.include spice/lomvco_clk.spice
.include benches/lib/sources.spice

* the whole circuit
xdut    vdd vdd_div 0 ibias ibias_div en b2 b1 b0 vtune outi_p outi_n outq_p outq_n clk_div
+       lomvco_clk

* I and Q into the SerDes clock buffers, 10 fF each with their wire, the
* load that the datasheet allows
xwli    outi_p 0  cparasitic c=10f
xwlin   outi_n 0  cparasitic c=10f
xwlq    outq_p 0  cparasitic c=10f
xwlqn   outq_n 0  cparasitic c=10f

* clk_div into the calibration search's clock input: a minimum inverter
xlckn   clkb   clk_div 0       0       sg13_lv_nmos w=0.74u l=0.13u ng=1
xlckp   clkb   clk_div vdd_div vdd_div sg13_lv_pmos w=1.12u l=0.13u ng=1
xwlck   clk_div 0  cparasitic c=20f

* differential kick on the tank, as in rig.spice
ikick   xdut.xvco.n xdut.xvco.p pulse(0 {kick/10p} 0 1p 1p 9p 1)

* The CMOS divider's dynamic nodes float at DC while its clock holds, and the
* operating point failed at ss_cold; 1 Tohm from every node to ground gives
* them a DC path at about 1 pA a node.
.option rshunt=1e12

* A symmetric latch holds its balanced operating point under a clock, where
* mismatch and noise would tip it, so each run starts it tipped.
.ic v(outi_p)={vdd_div} v(outi_n)={vdd_div - 0.4}
.ic v(xdut.xdiv.d2p)={vdd_div} v(xdut.xdiv.d2n)={vdd_div - 0.4}
.ic v(xdut.xdiv.xdq.outp)={vdd_div} v(xdut.xdiv.xdq.outn)={vdd_div - 0.4}
