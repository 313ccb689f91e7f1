* =============================================================================
*  lomvco_clk.spice  VCO and divider chain, the whole circuit
* =============================================================================

.subckt lomvco_clk vdd vdd_div vss ibias ibias_div en b2 b1 b0 vtune
+                  outi_p outi_n outq_p outq_n clk_div
xvco     vdd vss ibias en b2 b1 b0 vtune outp outn                   lomvco
xdiv     vdd_div vss ibias_div en outp outn outi_p outi_n outq_p outq_n clk_div
+                                                                    lomvco_div
.ends lomvco_clk
