lomvco model: the compiled Verilog-A model at the check points
* =============================================================================
*  model_va.sp  Verilog-A frequency at the check points
* =============================================================================
* benches/model.py adds the fitted .model card, the pre_osdi line and one
* block a point. The model's output node carries the frequency in GHz.

vb2     b2      0   0
vb1     b1      0   0
vb0     b0      0   0
vvt     vtune   0   0.6
nvco    b2 b1 b0 vtune freq   lomvco_fitted
rload   freq    0   1meg

* model
.control
* osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* points
.endc
.end
