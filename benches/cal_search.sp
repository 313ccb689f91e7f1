lomvco cal_search: the calibration search around the fitted model
* =============================================================================
*  cal_search.sp  calibration search around the Verilog-A model
* =============================================================================
* benches/model.py adds the fitted .model card, vdd, the calibration vtune
* (vcal), the logic's library and stimulus, the pre_osdi line and the control
* lines. The model's output node carries the frequency in GHz.

* model
* search

* band code and vtune
abits   [code2 code1 code0] [b2 b1 b0]   code_out
.model code_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise=10p t_fall=10p
vvt     vtune   0   {vcal}
nvco    b2 b1 b0 vtune freq   lomvco_fitted
rload   freq    0   1meg

* clk_div at f/16, with f in GHz on node freq. d_osc extrapolates its table
* linearly, so the two points give f/16 at any frequency.
adiv    freq    clk_div   divide_by_16
.model divide_by_16 d_osc cntl_array=[4 8] freq_array=[250meg 500meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* clk_ref
vref    ref     0   pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
aref    [ref] [clk_ref]   logic_in
.model logic_in adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd}
+ rise_delay=1p fall_delay=1p

* rst_n, start and target
asrc    [rst_n start t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]   stimulus

* search
alogic  [clk_ref rst_n start clk_div t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+       [code2 code1 code0 busy done error]   cal_logic

.control
* osdi
set num_threads=1

* points
.endc
.end
