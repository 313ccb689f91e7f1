lomvco power: supply power at code 7, references included
* =============================================================================
*  power.sp  average supply current over settled cycles
* =============================================================================
* Codes 4 to 7 run the b2 segment, so code 7 draws the most. vvdd feeds the
* IP alone; the ibias reference branch is inside the IP and is counted.

.param code=7 vt=0.6 en0=1 ten=10p kick=0.6p
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save xdut.p xdut.n vdd i(vvdd)
tran 2p 10n 0 2p

let vtank = v(xdut.p) - v(xdut.n)
meas tran t_first when vtank=0 rise=10
meas tran t_last when vtank=0 rise=30
meas tran idd avg i(vvdd) from=t_first to=t_last
let supply_mw = -idd * v(vdd)[0] * 1e3
let idd_ma = -idd * 1e3
echo "supply_mw = $&supply_mw"
echo "idd_ma = $&idd_ma"
rusage tranpoints trantime
.endc
.end
