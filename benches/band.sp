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
foreach code 0 1 2 3 4 5 6 7
  foreach vt 0.2 1.0
    alterparam code = $code
    alterparam vt = $vt
    reset
    tran 2p 10n 5n 2p
    wrdata band_c{$code}_v{$vt}.txt v(xdut.p) v(xdut.n) v(xdut.ct) v(outp) v(outn) v(vdd)
    rusage tranpoints trantime
  end
end
.endc
.end
