* =============================================================================
*  lomvco.spice  LC VCO top level
* =============================================================================

.subckt lomvco vdd vss ibias en b2 b1 b0 vtune outp outn
xcore    vdd vss ibias en b2 b1 b0 p n ct ibuf   lomvco_core
xind     p n ct                                  lomvco_ind
xfine    p n vtune vss                           lomvco_fine
xbuf     p n outp outn ibuf vdd vss              lomvco_buf

* estimated wire loads: tank to the fine capacitors and buffer, core to inductor
xwp      p     vss   cparasitic c=10f
xwn      n     vss   cparasitic c=10f
xwct     ct    vss   cparasitic c=5f
xwibuf   ibuf  vss   cparasitic c=20f
xwoutp   outp  vss   cparasitic c=5f
xwoutn   outn  vss   cparasitic c=5f
.ends lomvco
