lomvco band: every code at both tune ends, frequency, swing, tuning slope and device stress
* =============================================================================
*  band.sp  settled transients of every code and tune end
* =============================================================================

.param code=0 vset=0.2 rail=0 en0=1 ten=10p kick=0.6p
.param vt={rail > 0.5 ? vdd : vset}
.param gate_lead=0.1
.include benches/lib/rig.spice
.option method=gear reltol=1e-4
.ic v(xdut.xfine.gp)={vt + gate_lead} v(xdut.xfine.gn)={vt + gate_lead}

* The kick moves the tank's common mode down by up to 90 mV, and the fine gates
* follow it through their cmim. They start 100 mV above vtune, so that this
* drop leaves them within about 30 mV of vtune after 2 ns; each run then waits
* to 16 ns (3 gate time constants or more) and reads 16 to 20 ns. The buffer
* gates and the off bank plates start at their bias from the operating point
* and settle in about 1 ns and 30 ns (a small effect on frequency).
* vtune is driven through 50 ohm in place of the rig's 10 kohm, which with the
* port's 5 pF would hold the gates' common mode for 50 ns. In the loop the
* filter's shunt capacitor is the low impedance at those frequencies.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.p xdut.n xdut.ct outp outn vdd vtune
save xdut.xcore.xbank_on0 xdut.xcore.xbank_on1 xdut.xcore.xbank_on2 xdut.xfine.gp xdut.xfine.gn
save xdut.xcore.xbank_plate_p1 xdut.xcore.xbank_plate_n1 xdut.xcore.xbank_plate_p2 xdut.xcore.xbank_plate_n2 xdut.xcore.xbank_plate_p3 xdut.xcore.xbank_plate_n3 xdut.xcore.xbank_plate_p4 xdut.xcore.xbank_plate_n4 xdut.xcore.xbank_plate_p5 xdut.xcore.xbank_plate_n5 xdut.xcore.xbank_plate_p6 xdut.xcore.xbank_plate_n6 xdut.xcore.xbank_plate_p7 xdut.xcore.xbank_plate_n7

* tune range: every code at 0.2 and 1.0 V
foreach code 0 1 2 3 4 5 6 7
  foreach vset 0.2 1.0
    alterparam code = $code
    alterparam vset = $vset
    alterparam rail = 0
    reset
    alter rvt = 50
    tran 2p 20n 11n 2p
    wrdata band_c{$code}_v{$vset}.txt v(xdut.p) v(xdut.n) v(xdut.ct) v(outp) v(outn) v(vdd) v(vtune) v(xdut.xfine.gp) v(xdut.xfine.gn)
    wrdata band_stress_c{$code}_v{$vset}.txt v(xdut.xcore.xbank_on0) v(xdut.xcore.xbank_on1) v(xdut.xcore.xbank_on2) v(xdut.xfine.gp) v(xdut.xfine.gn) v(xdut.xcore.xbank_plate_p1) v(xdut.xcore.xbank_plate_n1) v(xdut.xcore.xbank_plate_p2) v(xdut.xcore.xbank_plate_n2) v(xdut.xcore.xbank_plate_p3) v(xdut.xcore.xbank_plate_n3) v(xdut.xcore.xbank_plate_p4) v(xdut.xcore.xbank_plate_n4) v(xdut.xcore.xbank_plate_p5) v(xdut.xcore.xbank_plate_n5) v(xdut.xcore.xbank_plate_p6) v(xdut.xcore.xbank_plate_n6) v(xdut.xcore.xbank_plate_p7) v(xdut.xcore.xbank_plate_n7)
    rusage tranpoints trantime
  end
end

* vtune at the rail: fine gate peak only, at the codes of largest swing
foreach code 0 4 6
  alterparam code = $code
  alterparam rail = 1
  reset
  alter rvt = 50
  tran 2p 16n 12n 2p
  wrdata band_rail_c{$code}.txt v(xdut.p) v(xdut.n) v(vtune) v(xdut.xfine.gp) v(xdut.xfine.gn)
  rusage tranpoints trantime
end
.endc
.end
