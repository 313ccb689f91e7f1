lomvco power: supply power of the VCO and the chain at code 7, and the chain with en low
* =============================================================================
*  power.sp  power by supply, running and disabled
* =============================================================================
* The whole circuit runs at code 7, where the b2 segment is on. vdd feeds the
* VCO alone (the specification's power row) and vdd_div the chain. The second
* run holds en low from the operating point on: every tail of the chain must
* be off and clk_div low. It reads 30 to 40 ns, once the latch outputs that
* the rig starts tipped have relaxed to vdd_div through their loads.

.param code=7 vt=0.6 en0=1 ten=10p kick=0.6p
.include benches/lib/rig_clk.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save xdut.xvco.p xdut.xvco.n vdd vdd_div clk_div i(vvdd) i(vvddd)
tran 2p 10n 0 2p

let vtank = v(xdut.xvco.p) - v(xdut.xvco.n)
meas tran t_first when vtank=0 rise=10
meas tran t_last when vtank=0 rise=30
meas tran idd avg i(vvdd) from=t_first to=t_last
meas tran idd_div avg i(vvddd) from=t_first to=t_last
let supply_mw = -idd * v(vdd)[0] * 1e3
let chain_mw = -idd_div * v(vdd_div)[0] * 1e3
let total_mw = supply_mw + chain_mw
let idd_ma = -idd * 1e3
let chain_ma = -idd_div * 1e3
echo "supply_mw = $&supply_mw"
echo "chain_mw = $&chain_mw"
echo "total_mw = $&total_mw"
echo "idd_ma = $&idd_ma"
echo "chain_ma = $&chain_ma"
rusage tranpoints trantime

* en low
alterparam en0 = 0
alterparam ten = 1
alterparam kick = 0
reset
tran 50p 40n 0 50p
meas tran idd_off avg i(vvddd) from=30n to=40n
meas tran clk_off max v(clk_div) from=0 to=40n
let chain_off_ua = -idd_off * 1e6
let clk_off_v = clk_off
echo "chain_off_ua = $&chain_off_ua"
echo "clk_off_v = $&clk_off_v"
rusage tranpoints trantime
.endc
.end
