lomvco phasenoise: terms of the phase-noise estimate where Kvco is steepest, codes 0, 4 and 7
* =============================================================================
*  phasenoise.sp  phase-noise terms at the steepest tune point
* =============================================================================
* The tank's Q and Rp come from the same differential probe as gneg, and the
* pair's drain noise from a copy of the pair held at the tank's common mode
* through 1 ohm noiseless sense resistors. emean forms the mean of the two
* fine gates for the FM term, and ict is the input of the center-tap noise
* runs, so that the tap's transimpedance comes with it. Neither loads the VCO.
* vtune is driven through 50 ohm in place of the rig's 10 kohm, as in band,
* in every analysis here. The source's own noise is left out of the tune term
* and printed apart.
* The gate and tap noise runs start at 1 Hz: where the pushing is small the
* tail's 1/f-cubed term meets the 1/f-squared sum only a few hundred Hz from
* the carrier.

* ---------------------------------------------------------------------------
*  Finding the steepest point
* ---------------------------------------------------------------------------
* One ramp per code finds it. vtune rises at 60 mV/ns through rramp, so that
* the gates trail it by about 0.25 V and sweep 0.15 to 1.03 V in 19 ns, and
* the frequency is read against the mean of the gates, never against vtune.
* A grid of settled points 50 mV apart would cost a run of 14 ns or more a
* point, and would still place the point only to 50 mV. The ramp ends with
* vtune near 1.3 V so that the gates reach 1.0 V. The deck reads 4 cycles
* where the gate mean first crosses each of 85 levels 10 mV apart, and takes
* the steepest chord between readings 5 levels apart, its centre rounded to
* 1 mV (search_cN_v). The 2 f0 ripple on the gates makes a first crossing
* early by up to 30 mV, so each reading pairs its frequency with the gates'
* mean over the same 4 cycles rather than with its level. Chords end inside
* 0.2 to 1.0 V. The post script reads the ramp again cycle by cycle and fails
* when the chosen chord is more than 3% below the steepest.

* ---------------------------------------------------------------------------
*  Settled runs at the steepest point
* ---------------------------------------------------------------------------
* Kvco is the slope between settled runs 25 mV either side of the point, and
* the pushing comes from 294 and 306 uA of ibias at the point. The kick drops
* the tank's common mode and the fine gates follow part of it, then settle
* with about 4.2 ns. Each run starts its gates gate_lead above vtune. The first
* lead is a guess, and every run refines it from its own gate offset at 6 to
* 8 ns, the pushing pair taking the mean of the two refined leads. The post
* script prints each run's gate offset over its read window and takes the
* slopes against the gate means.
* The pushing runs also inject 100 uA into ct at 2 f0 + 300 MHz (f0 the mean
* of the Kvco pair), and the deviation at the 300 MHz beat gives the fold of
* the tail's white noise near 2 f0. The fold noise run covers 2 f0 of every
* code. Injection runs read 8 to 18 ns (3 beat periods).

.param code=4 vt=0.6 en0=1 ten=10p kick=0 vcm=0.6
.param gate_lead=0.07
.param ramp_from=0.15 ramp_start=2n ramp_stop=21n ramp_rate=60e6
.param inject=0 inject_hz=10g
.include benches/lib/rig_linear.spice
.option method=gear reltol=1e-4
.ic v(xdut.xfine.gp)={vt + gate_lead} v(xdut.xfine.gn)={vt + gate_lead}

iprobe  xdut.n  xdut.p  dc 0 ac 1

xpair   pc  nc  0  lomvco_pair
rsp     pc  pcs 1 noisy=0
rsn     nc  ncs 1 noisy=0
vpc     pcs 0   dc {vcm} ac 0.5
vnc     ncs 0   dc {vcm} ac -0.5

emean   gmean 0 poly(2) xdut.xfine.gp 0 xdut.xfine.gn 0 0 0.5 0.5
ict     0     xdut.ct   dc 0 ac 0 sin(0 {inject} {inject_hz})

* ramp source, connected only in the ramp runs
vramp   rampsrc 0 pwl(0 {ramp_from} {ramp_start} {ramp_from}
+                    {ramp_stop} {ramp_from + ramp_rate * (ramp_stop - ramp_start)})
rramp   rampsrc vtune 1e9 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
save xdut.p xdut.n xdut.xfine.gp xdut.xfine.gn gmean vtune
listing e > phasenoise_listing.txt

foreach code 0 4 7
  alterparam code = $code

* ---------------------------------------------------------------------------
*  ramp: the steepest 50 mV chord
* ---------------------------------------------------------------------------
  alterparam vt = 0.15
  alterparam gate_lead = 0.07
  alterparam inject = 0
  alterparam kick = 0.6p
  reset
  alter rvt = 1e9
  alter rramp = 50
  tran 2p 22n 0 2p
  wrdata phasenoise_ramp_c{$code}.txt v(xdut.p) v(xdut.n) v(xdut.xfine.gp) v(xdut.xfine.gn) v(vtune)
  rusage tranpoints trantime

  let vd = v(xdut.p) - v(xdut.n)
  let levels = 0.2 + 0.01 * vector(85)
  let hertz = 0 * vector(85)
  let gates = 0 * vector(85)
  let k = 0
  repeat 85
    let level = levels[k]
    meas tran t_level when v(gmean)=$&level rise=1 td=3n
    let t_from = t_level - 0.35n
    meas tran t_first when vd=0 rise=1 td=$&t_from
    meas tran t_last when vd=0 rise=5 td=$&t_from
    meas tran gate_level avg v(gmean) from=$&t_first to=$&t_last
    let hertz[k] = 4 / (t_last - t_first)
    let gates[k] = gate_level
    let k = k + 1
  end
  let best = 0
  let centre = 0
  let k = 0
  repeat 80
    if gates[k] ge 0.2
      if gates[k + 5] le 1.0
        let slope = abs((hertz[k + 5] - hertz[k]) / (gates[k + 5] - gates[k]))
        if slope gt best
          let best = slope
          let centre = (gates[k] + gates[k + 5]) / 2
        end
      end
    end
    let k = k + 1
  end
  let steepest = floor(centre * 1000 + 0.5) / 1000
  if steepest lt 0.225
    let steepest = 0.225
  end
  if steepest gt 0.975
    let steepest = 0.975
  end
  let chord_low = steepest - 0.025
  let chord_high = steepest + 0.025
  set point = "$&steepest"
  set point_low = "$&chord_low"
  set point_high = "$&chord_high"
  echo "search_c{$code}_v = $point"
  destroy all

* ---------------------------------------------------------------------------
*  small signal at the steepest point
* ---------------------------------------------------------------------------
  alterparam vt = $point
  alterparam kick = 0
  reset
  alter rvt = 50
  op
  let vcm_op = v(xdut.p)
  alterparam vcm = $&vcm_op
  reset
  alter rvt = 50
  op
  let itail_ma = -(i(vpc) + i(vnc)) * 1e3
  echo "itail_c{$code}_ma = $&itail_ma"

  ac lin 401 3g 7g
  let ytot = 1 / (v(xdut.p) - v(xdut.n))
  let ypair = -i(vpc)
  let ytank = ytot - ypair
  let gtank = real(ytank)
  let btot = imag(ytot)
  wrdata phasenoise_tank_c{$code}.txt gtank btot
  destroy all

  noise v(pc, nc) vpc dec 10 1k 1g
  setplot previous
  wrdata phasenoise_pair_c{$code}.txt onoise_spectrum
  destroy all

  noise v(gmean) ict dec 10 1 1g 1
  setplot previous
  write phasenoise_gate_c{$code}.raw
  destroy all

  noise v(xdut.ct) ict dec 10 1 1g 1
  setplot previous
  write phasenoise_tap_c{$code}.raw
  destroy all

  noise v(xdut.ct) ict lin 61 7g 13g 1
  setplot previous
  write phasenoise_fold_c{$code}.raw
  destroy all

* ---------------------------------------------------------------------------
*  settled runs: tune slope across the point
* ---------------------------------------------------------------------------
  alterparam kick = 0.6p
  set lead = 0.07
  set side = low
  foreach vt $point_low $point_high
    alterparam vt = $vt
    alterparam gate_lead = $lead
    reset
    alter rvt = 50
    tran 2p 14n 6n 2p
    wrdata phasenoise_tran_c{$code}_{$side}.txt v(xdut.p) v(xdut.n) v(xdut.xfine.gp) v(xdut.xfine.gn) v(vtune)
    rusage tranpoints trantime
    let vd = v(xdut.p) - v(xdut.n)
    let gate_error = v(gmean) - v(vtune)
    meas tran lead_error avg gate_error from=6n to=8n
    meas tran t_first when vd=0 rise=1 td=8n
    meas tran t_last when vd=0 rise=21 td=8n
    let lead_next = $lead - lead_error * exp(7 / 4.2)
    let hertz = 20 / (t_last - t_first)
    set lead = "$&lead_next"
    set lead_{$side} = "$&lead_next"
    set hertz_{$side} = "$&hertz"
    set side = high
    destroy all
  end

* ---------------------------------------------------------------------------
*  settled runs: pushing and the fold near 2 f0
* ---------------------------------------------------------------------------
  let lead_mean = ($lead_low + $lead_high) / 2
  let inject_at = $hertz_low + $hertz_high + 300e6
  set lead = "$&lead_mean"
  set injection = "$&inject_at"
  echo "inject_c{$code}_hz = $injection"
  alterparam vt = $point
  alterparam gate_lead = $lead
  alterparam inject = 100u
  alterparam inject_hz = $injection
  foreach ib 294u 306u
    reset
    alter rvt = 50
    alter iref dc = $ib
    tran 2p 18n 6n 2p
    wrdata phasenoise_tran_c{$code}_i{$ib}.txt v(xdut.p) v(xdut.n) v(xdut.xfine.gp) v(xdut.xfine.gn) v(vtune)
    rusage tranpoints trantime
    destroy all
  end
  alter iref dc = 300u
end
.endc
.end
