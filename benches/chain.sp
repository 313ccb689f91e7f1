lomvco chain: whole circuit at the top and bottom of the band, divider cycles and quadrature
* =============================================================================
*  chain.sp  divider chain in the whole circuit, code 0 and code 7
* =============================================================================
* Each run starts near the final amplitude and counts 15 to 55 ns, at least
* 8 clk_div cycles at the bottom of the band (4.4 GHz at ss_hot). The fine
* gates still settle in that window, so the frequency drifts a little, which
* the cycle count follows edge by edge.

.param code=0 en0=1 ten=10p kick=0.6p
.param vt={code > 3 ? 1.0 : 0.2}
.include benches/lib/rig_clk.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn outi_p outi_n outq_p outq_n xdut.xdiv.d2p xdut.xdiv.d2n clk_div vdd_div i(vvddd)

* code 0 at vtune 0.2 V and code 7 at 1.0 V
foreach code 0 7
  alterparam code = $code
  reset
  tran 2p 55n 0 2p
  wrdata chain_c{$code}.txt v(xdut.outp) v(xdut.outn) v(outi_p) v(outi_n) v(outq_p) v(outq_n) v(xdut.xdiv.d2p) v(xdut.xdiv.d2n) v(clk_div) v(vdd_div) i(vvddd)
  rusage tranpoints trantime
end
.endc
.end
