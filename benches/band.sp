lomvco band: every code at both tune ends, frequency, swing, tuning slope and device stress
* =============================================================================
*  band.sp  settled transients of every code and tune end
* =============================================================================

.param code=0 vset=0.2 rail=0 en0=1 ten=10p kick=0.6p
.param vt={rail > 0.5 ? vdd : vset}
.param gate_lead=0.1 plate_ic=0.5
.include benches/lib/rig.spice
.option method=gear reltol=1e-4
.ic v(xdut.xfine.gp)={vt + gate_lead} v(xdut.xfine.gn)={vt + gate_lead}
.ic v(xdut.xcore.xbank_plate_p1)={b0 > 0.5 ? 0 : plate_ic} v(xdut.xcore.xbank_plate_n1)={b0 > 0.5 ? 0 : plate_ic}
.ic v(xdut.xcore.xbank_plate_p2)={b1 > 0.5 ? 0 : plate_ic} v(xdut.xcore.xbank_plate_n2)={b1 > 0.5 ? 0 : plate_ic}
.ic v(xdut.xcore.xbank_plate_p3)={b1 > 0.5 ? 0 : plate_ic} v(xdut.xcore.xbank_plate_n3)={b1 > 0.5 ? 0 : plate_ic}
.ic v(xdut.xcore.xbank_plate_p4)={b2 > 0.5 ? 0 : plate_ic} v(xdut.xcore.xbank_plate_n4)={b2 > 0.5 ? 0 : plate_ic}
.ic v(xdut.xcore.xbank_plate_p5)={b2 > 0.5 ? 0 : plate_ic} v(xdut.xcore.xbank_plate_n5)={b2 > 0.5 ? 0 : plate_ic}
.ic v(xdut.xcore.xbank_plate_p6)={b2 > 0.5 ? 0 : plate_ic} v(xdut.xcore.xbank_plate_n6)={b2 > 0.5 ? 0 : plate_ic}
.ic v(xdut.xcore.xbank_plate_p7)={b2 > 0.5 ? 0 : plate_ic} v(xdut.xcore.xbank_plate_n7)={b2 > 0.5 ? 0 : plate_ic}

* The kick and the onset of oscillation drop the tank's common mode by about
* 130 mV, and every AC-coupled node follows part of the drop before its bias
* resistor pulls it back: the fine gates with a 4 to 6 ns time constant, the
* off bank plates with about 25 ns. Each run therefore starts these nodes where
* the drop leaves them at their settled value. A 10 ns calibration run at
* code 0 for each tune end gives the plate drop (off plate against ct at 8 to
* 10 ns) and the first gate lead. The lead is the gate offset over whole
* cycles of two windows, taken back to t = 0 along their own decay (time
* constant held to 3 to 8 ns), and every band run refines it for the next code
* from its 12 to 16 ns and 16 to 20 ns windows. The off plates start that drop
* above ct at each run's own operating point. Codes alternate between the two
* tail segments (0 4 1 5 ...) because codes c and c + 4 need nearly the same
* lead. Each run reads 16 to 20 ns. The buffer gates start at their bias from
* the operating point and settle in a few ns.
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
foreach vset 0.2 1.0
  alterparam code = 0
  alterparam vset = $vset
  alterparam rail = 0
  alterparam gate_lead = 0.1
  reset
  op
  let plate_start = v(xdut.ct)
  set plate = "$&plate_start"
  alterparam plate_ic = $plate
  reset
  alter rvt = 50
  tran 2p 10n 0 2p
  rusage tranpoints trantime
  set lead = 0.1
  let plate_error = (v(xdut.xcore.xbank_plate_p7) + v(xdut.xcore.xbank_plate_n7)) / 2 - v(xdut.ct)
  meas tran cal_plate avg plate_error from=8n to=10n
  let drop_next = cal_plate * exp(9 / 25)
  set drop = "$&drop_next"
  * first gate lead from the calibration run
  let tank = v(xdut.p) - v(xdut.n)
  let gate_error = (v(xdut.xfine.gp) + v(xdut.xfine.gn)) / 2 - v(vtune)
  meas tran cycle_a when tank=0 rise=1 td=6n
  meas tran cycle_b when tank=0 rise=1 td=8n
  meas tran cycle_c when tank=0 rise=last
  meas tran gate_first avg gate_error from=$&cycle_a to=$&cycle_b
  meas tran gate_second avg gate_error from=$&cycle_b to=$&cycle_c
  let decay = gate_first / gate_second
  if decay > 1.2
    let tau = (cycle_c - cycle_a) / 2 / ln(decay)
    if tau < 3e-9
      let tau = 3e-9
    end
    if tau > 8e-9
      let tau = 8e-9
    end
    let lead_next = $lead - gate_first * exp((cycle_a + cycle_b) / 2 / tau)
    set lead = "$&lead_next"
  end

  foreach code 0 4 1 5 2 6 3 7
    alterparam code = $code
    alterparam gate_lead = $lead
    reset
    op
    let plate_start = v(xdut.ct) - ($drop)
    set plate = "$&plate_start"
    alterparam plate_ic = $plate
    reset
    alter rvt = 50
    tran 2p 20n 11n 2p
    wrdata band_c{$code}_v{$vset}.txt v(xdut.p) v(xdut.n) v(xdut.ct) v(outp) v(outn) v(vdd) v(vtune) v(xdut.xfine.gp) v(xdut.xfine.gn)
    wrdata band_stress_c{$code}_v{$vset}.txt v(xdut.xcore.xbank_on0) v(xdut.xcore.xbank_on1) v(xdut.xcore.xbank_on2) v(xdut.xfine.gp) v(xdut.xfine.gn) v(xdut.xcore.xbank_plate_p1) v(xdut.xcore.xbank_plate_n1) v(xdut.xcore.xbank_plate_p2) v(xdut.xcore.xbank_plate_n2) v(xdut.xcore.xbank_plate_p3) v(xdut.xcore.xbank_plate_n3) v(xdut.xcore.xbank_plate_p4) v(xdut.xcore.xbank_plate_n4) v(xdut.xcore.xbank_plate_p5) v(xdut.xcore.xbank_plate_n5) v(xdut.xcore.xbank_plate_p6) v(xdut.xcore.xbank_plate_n6) v(xdut.xcore.xbank_plate_p7) v(xdut.xcore.xbank_plate_n7)
    rusage tranpoints trantime
    * lead for the next code from this run
    let tank = v(xdut.p) - v(xdut.n)
    let gate_error = (v(xdut.xfine.gp) + v(xdut.xfine.gn)) / 2 - v(vtune)
    meas tran cycle_a when tank=0 rise=1 td=12n
    meas tran cycle_b when tank=0 rise=1 td=16n
    meas tran cycle_c when tank=0 rise=last
    meas tran gate_first avg gate_error from=$&cycle_a to=$&cycle_b
    meas tran gate_second avg gate_error from=$&cycle_b to=$&cycle_c
    let decay = gate_first / gate_second
    if decay > 1.2
      let tau = (cycle_c - cycle_a) / 2 / ln(decay)
      if tau < 3e-9
        let tau = 3e-9
      end
      if tau > 8e-9
        let tau = 8e-9
      end
      let lead_next = $lead - gate_first * exp((cycle_a + cycle_b) / 2 / tau)
      set lead = "$&lead_next"
    end
  end
end

* vtune at the rail: fine gate peak only, at the codes of largest swing
foreach code 0 4 6
  alterparam code = $code
  alterparam rail = 1
  alterparam gate_lead = 0.1
  reset
  op
  let plate_start = v(xdut.ct)
  set plate = "$&plate_start"
  alterparam plate_ic = $plate
  reset
  alter rvt = 50
  tran 2p 16n 12n 2p
  wrdata band_rail_c{$code}.txt v(xdut.p) v(xdut.n) v(vtune) v(xdut.xfine.gp) v(xdut.xfine.gn)
  rusage tranpoints trantime
end
.endc
.end
