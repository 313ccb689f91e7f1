lomvco phasenoise: inputs of the Leeson estimate at code 4, vtune 0.6 V
* =============================================================================
*  phasenoise.sp  tank admittance, tail current and the pair's noise
* =============================================================================
* The tank's Q and Rp come from the same differential probe as gneg. The
* active noise is the pair's drain noise, read on a copy of the pair held at
* the tank's common mode through 1 ohm noiseless sense resistors.

.param code=4 vt=0.6 en0=1 ten=10p kick=0 vcm=0.6
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

iprobe  xdut.n  xdut.p  dc 0 ac 1

xpair   pc  nc  0  lomvco_pair
rsp     pc  pcs 1 noisy=0
rsn     nc  ncs 1 noisy=0
vpc     pcs 0   dc {vcm} ac 0.5
vnc     ncs 0   dc {vcm} ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_op = v(xdut.p)
alterparam vcm = $&vcm_op
reset
op
let itail_ma = -(i(vpc) + i(vnc)) * 1e3
echo "itail_ma = $&itail_ma"

ac lin 401 3g 7g
let ytot = 1 / (v(xdut.p) - v(xdut.n))
let ypair = -i(vpc)
let ytank = ytot - ypair
let gtank = real(ytank)
let btot = imag(ytot)
wrdata phasenoise_tank.txt gtank btot

noise v(pc, nc) vpc dec 10 1k 1g
setplot previous
wrdata phasenoise_pair.txt onoise_spectrum
.endc
.end
