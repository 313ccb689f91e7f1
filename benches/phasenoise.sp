lomvco phasenoise: terms of the phase-noise estimate at codes 4 and 0
* =============================================================================
*  phasenoise.sp  core floor, tune resistor FM and tail flicker inputs
* =============================================================================
* The tank's Q and Rp come from the same differential probe as gneg, and the
* pair's drain noise from a copy of the pair held at the tank's common mode
* through 1 ohm noiseless sense resistors. emean forms the mean of the two
* fine gates for the FM term, and ict is the input of the center-tap noise
* run, so that the tap's transimpedance comes with it. Neither loads the VCO.
* vtune is driven through 50 ohm in place of the rig's 10 kohm, as in band,
* in every analysis here. The source's own noise is left out of the tune term
* and printed apart. The transients start the fine gates 100 mV above vtune
* and read 14 to 20 ns, settled as in band.
* The gate and tap noise runs start at 1 Hz: where the pushing is small (code 0
* has given a fraction of a MHz/mA) the tail's 1/f-cubed term meets the
* 1/f-squared sum only a few hundred Hz from the carrier.

.param code=4 vt=0.6 en0=1 ten=10p kick=0 vcm=0.6
.param gate_lead=0.1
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
ict     0     xdut.ct   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
save xdut.p xdut.n xdut.xfine.gp xdut.xfine.gn
listing e > phasenoise_listing.txt

foreach code 4 0

* ---------------------------------------------------------------------------
*  small signal at the operating point
* ---------------------------------------------------------------------------
  alterparam code = $code
  alterparam vt = 0.6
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

* ---------------------------------------------------------------------------
*  settled transients: tune slope and pushing by tail current
* ---------------------------------------------------------------------------
  alterparam kick = 0.6p
  foreach vt 0.575 0.625
    alterparam vt = $vt
    reset
    alter rvt = 50
    tran 2p 20n 12n 2p
    wrdata phasenoise_tran_c{$code}_v{$vt}.txt v(xdut.p) v(xdut.n) v(xdut.xfine.gp) v(xdut.xfine.gn)
    rusage tranpoints trantime
    destroy all
  end
  alterparam vt = 0.6
  foreach ib 294u 306u
    reset
    alter rvt = 50
    alter iref dc = $ib
    tran 2p 20n 12n 2p
    wrdata phasenoise_tran_c{$code}_i{$ib}.txt v(xdut.p) v(xdut.n) v(xdut.xfine.gp) v(xdut.xfine.gn)
    rusage tranpoints trantime
    destroy all
  end
  alter iref dc = 300u
end
.endc
.end
