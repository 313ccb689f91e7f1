lomvco function: whole VCO at code 4 and vtune 0.6 V into the divider input
* =============================================================================
*  function.sp  oscillation and swing at the divider input
* =============================================================================

.param code=4 vt=0.6 en0=1 ten=10p kick=0.6p
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save outp outn xdut.p xdut.n vdd i(vvdd)
tran 2p 10n 0 2p

let vout = v(outp) - v(outn)
let vtank = v(xdut.p) - v(xdut.n)
meas tran out_max max vout from=6n to=10n
meas tran out_min min vout from=6n to=10n
meas tran tank_max max vtank from=6n to=10n
meas tran tank_min min vtank from=6n to=10n
meas tran t_first when vout=0 rise=10
meas tran t_last when vout=0 rise=30
meas tran idd avg i(vvdd) from=6n to=10n

let out_pk_v = (out_max - out_min) / 2
let amp_in_v = (tank_max - tank_min) / 2
let f_ghz = 20 / (t_last - t_first) / 1e9
let supply_mw = -idd * v(vdd)[0] * 1e3
echo "out_pk_v = $&out_pk_v"
echo "amp_in_v = $&amp_in_v"
echo "f_ghz = $&f_ghz"
echo "supply_mw = $&supply_mw"
rusage traniter trantime
.endc
.end
