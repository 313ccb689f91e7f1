* =============================================================================
*  vdd_div_follows_vdd.spice  chain supply for corners that do not set it
* =============================================================================
.param vdd_div = {vdd}
