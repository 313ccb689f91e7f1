lomvco codestep: band code stepped 3 to 4 and 4 to 3 while running, vtune 0.6 V
* =============================================================================
*  codestep.sp  band code steps while the VCO runs
* =============================================================================

.param code=3 vt=0.6 en0=1 ten=10p kick=0.6p
.param gate_lead=0.1
.include benches/lib/rig.spice
.option method=gear reltol=1e-4
.ic v(xdut.xfine.gp)={vt + gate_lead} v(xdut.xfine.gn)={vt + gate_lead}
.csparam vhigh={vdd}

* Each run starts as the band bench does (gates 100 mV above vtune, vtune
* through 50 ohm), so it is settled by 16 ns, where b2, b1 and b0 step together
* with 100 ps edges. The code sources are DC sources in the rig, so each run
* replaces them with a pwl after its reset. The runs go on to 64 ns because the
* plates of the units switched off charge to ct through their rppd for tens of
* ns, and the frequency creeps with them.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.p xdut.n xdut.ct outp outn b2 b1 b0
save xdut.xcore.xbank_on0 xdut.xcore.xbank_on1 xdut.xcore.xbank_on2
save xdut.xcore.xbank_plate_p1 xdut.xcore.xbank_plate_p4

* code 3 to 4
alterparam code = 3
reset
alter rvt = 50
alter @vb2[pwl] = [ 0 0 16n 0 16.1n $&vhigh ]
alter @vb1[pwl] = [ 0 $&vhigh 16n $&vhigh 16.1n 0 ]
alter @vb0[pwl] = [ 0 $&vhigh 16n $&vhigh 16.1n 0 ]
tran 2p 64n 10n 2p
wrdata codestep_3to4.txt v(xdut.p) v(xdut.n) v(outp) v(outn) v(b2) v(b1) v(b0) v(xdut.ct) v(xdut.xcore.xbank_on0) v(xdut.xcore.xbank_on1) v(xdut.xcore.xbank_on2) v(xdut.xcore.xbank_plate_p1) v(xdut.xcore.xbank_plate_p4)
rusage tranpoints trantime

* code 4 to 3
alterparam code = 4
reset
alter rvt = 50
alter @vb2[pwl] = [ 0 $&vhigh 16n $&vhigh 16.1n 0 ]
alter @vb1[pwl] = [ 0 0 16n 0 16.1n $&vhigh ]
alter @vb0[pwl] = [ 0 0 16n 0 16.1n $&vhigh ]
tran 2p 64n 10n 2p
wrdata codestep_4to3.txt v(xdut.p) v(xdut.n) v(outp) v(outn) v(b2) v(b1) v(b0) v(xdut.ct) v(xdut.xcore.xbank_on0) v(xdut.xcore.xbank_on1) v(xdut.xcore.xbank_on2) v(xdut.xcore.xbank_plate_p1) v(xdut.xcore.xbank_plate_p4)
rusage tranpoints trantime
.endc
.end
