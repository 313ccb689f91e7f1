lomvco gneg: pair negative conductance against the loaded tank loss
* =============================================================================
*  gneg.sp  small-signal start-up margin at code 7 and vtune 1.0 V
* =============================================================================
* The whole VCO is biased at its operating point and probed with a
* differential AC current: that gives the pair and the loaded tank together.
* A copy of the pair at the same common mode gives the pair alone, and the
* loaded tank is the difference. Both are read where the total susceptance
* crosses zero, the frequency at which the oscillation starts.
* benches/gneg.py runs this deck with the fine capacitors' MOS on the kit's
* model card with its non-quasi-static switch on (PSP NQS model, swnqs = 5),
* in this bench only, so that their channel loss is counted in the tank.

.param code=7 vt=1.0 en0=1 ten=10p kick=0 vcm=0.6
.include benches/lib/rig_linear.spice
.option method=gear reltol=1e-4

* differential probe on the tank
iprobe  xdut.n  xdut.p  dc 0 ac 1

* the pair alone, at the tank's common mode
xpair   pc  nc  0  lomvco_pair
vpc     pc  0   dc {vcm} ac 0.5
vnc     nc  0   dc {vcm} ac -0.5

.control
set num_threads=1
op
let vcm_op = v(xdut.p)
alterparam vcm = $&vcm_op
reset
op
let itail_ma = -(i(vpc) + i(vnc)) * 1e3
let vct_v = v(xdut.ct)
echo "itail_ma = $&itail_ma"
echo "vct_v = $&vct_v"

ac lin 401 3g 7g
let ytot = 1 / (v(xdut.p) - v(xdut.n))
let ypair = -i(vpc)
let ytank = ytot - ypair
let btot = imag(ytot)
let gtank = real(ytank)
let gpair = real(ypair)
meas ac f_res when btot=0 cross=1
meas ac gtank_res find gtank at=f_res
meas ac gpair_res find gpair at=f_res

let ratio = -gpair_res / gtank_res
let f_res_ghz = f_res / 1e9
let gtank_ms = gtank_res * 1e3
let gneg_ms = -gpair_res * 1e3
echo "ratio = $&ratio"
echo "f_res_ghz = $&f_res_ghz"
echo "gtank_ms = $&gtank_ms"
echo "gneg_ms = $&gneg_ms"
.endc
.end
