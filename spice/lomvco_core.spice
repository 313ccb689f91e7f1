* =============================================================================
*  lomvco_core.spice  pair, tail, filter and bank
* =============================================================================

.subckt lomvco_core vdd vss ibias en b2 b1 b0 p n ct ibuf
xpair    p n vss                            lomvco_pair
xtail    vdd ct ibias en b2 ibuf vss        lomvco_tail
xfilter  ct vss                             lomvco_filter
xbank    p n b2 b1 b0 ct vdd vss            lomvco_bank
.ends lomvco_core
