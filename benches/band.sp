lomvco band: every code at both tune ends, frequency, swing and device stress
* =============================================================================
*  band.sp  sixteen short transients started near the final amplitude
* =============================================================================

.param code=0 vt=0.2 en0=1 ten=10p kick=0.6p
.include benches/lib/rig.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.p xdut.n xdut.ct outp outn vdd
save xdut.xcore.xbank.on0 xdut.xcore.xbank.on1 xdut.xcore.xbank.on2 xdut.xfine.gp xdut.xfine.gn
save xdut.xcore.xbank.plate_p1 xdut.xcore.xbank.plate_n1 xdut.xcore.xbank.plate_p2 xdut.xcore.xbank.plate_n2 xdut.xcore.xbank.plate_p3 xdut.xcore.xbank.plate_n3 xdut.xcore.xbank.plate_p4 xdut.xcore.xbank.plate_n4 xdut.xcore.xbank.plate_p5 xdut.xcore.xbank.plate_n5 xdut.xcore.xbank.plate_p6 xdut.xcore.xbank.plate_n6 xdut.xcore.xbank.plate_p7 xdut.xcore.xbank.plate_n7
foreach code 0 1 2 3 4 5 6 7
  foreach vt 0.2 1.0
    alterparam code = $code
    alterparam vt = $vt
    reset
    tran 2p 10n 5n 2p
    wrdata band_c{$code}_v{$vt}.txt v(xdut.p) v(xdut.n) v(xdut.ct) v(outp) v(outn) v(vdd)
    wrdata band_stress_c{$code}_v{$vt}.txt v(xdut.xcore.xbank.on0) v(xdut.xcore.xbank.on1) v(xdut.xcore.xbank.on2) v(xdut.xfine.gp) v(xdut.xfine.gn) v(xdut.xcore.xbank.plate_p1) v(xdut.xcore.xbank.plate_n1) v(xdut.xcore.xbank.plate_p2) v(xdut.xcore.xbank.plate_n2) v(xdut.xcore.xbank.plate_p3) v(xdut.xcore.xbank.plate_n3) v(xdut.xcore.xbank.plate_p4) v(xdut.xcore.xbank.plate_n4) v(xdut.xcore.xbank.plate_p5) v(xdut.xcore.xbank.plate_n5) v(xdut.xcore.xbank.plate_p6) v(xdut.xcore.xbank.plate_n6) v(xdut.xcore.xbank.plate_p7) v(xdut.xcore.xbank.plate_n7)
    rusage tranpoints trantime
  end
end
.endc
.end
