* =============================================================================
*  lomvco_div.spice  divider chain from the VCO buffer to clk_div
* =============================================================================

.subckt lomvco_div vdd_div vss ibias_div en inp inn outi_p outi_n outq_p outq_n clk_div
xbias    vdd_div vss ibias_div en ibpre ibcml ibdum                 lomvco_div_bias

* ----------------------------------------------------------------------------
*  Stages
* ----------------------------------------------------------------------------
xpre     inp inn outi_p outi_n outq_p outq_n ibpre en vdd_div vss   lomvco_prescaler
xcml     outi_p outi_n d2p d2n ibcml en vdd_div vss                 lomvco_cmldiv
xconv    d2p d2n ck4 en vdd_div vss                                 lomvco_cml2cmos
xcmos    ck4 clk_div en vdd_div vss                                 lomvco_cmosdiv

* Q carries a running copy of the divider that hangs on I: an unbiased input
* is about 4 fF lighter and would skew the quadrature
xdq      outq_p outq_n ibdum en vdd_div vss                         lomvco_div_dummy

* ----------------------------------------------------------------------------
*  Estimated wire loads
* ----------------------------------------------------------------------------
xwinp    inp     vss  cparasitic c=15f
xwinn    inn     vss  cparasitic c=15f
xwip     outi_p  vss  cparasitic c=10f
xwin     outi_n  vss  cparasitic c=10f
xwqp     outq_p  vss  cparasitic c=10f
xwqn     outq_n  vss  cparasitic c=10f
xwd2p    d2p     vss  cparasitic c=5f
xwd2n    d2n     vss  cparasitic c=5f
xwck4    ck4     vss  cparasitic c=5f
xwclk    clk_div vss  cparasitic c=10f
.ends lomvco_div

* ----------------------------------------------------------------------------
*  Bias mirror: 100 uA drawn out of ibias_div, 50 uA into each CML stage
* ----------------------------------------------------------------------------
* The reference switch opens the pin when en is low, so the external sink
* draws nothing through the chain, and the pull-up turns every output off.
.subckt lomvco_div_bias vdd_div vss ibias_div en ibpre ibcml ibdum
* reference diode: 32 um at L = 1 um; 8 um needed 0.91 V of VSG at ss_hot,
* which left the pin and its sink no headroom and the stages 23 % short
xmref    nbias  nbias  vdd_div vdd_div  sg13_lv_pmos w=32u l=1u ng=8
* pin switch: 8 um keeps its drop near 0.1 V at ss_cold
xmrsw    nbias  en     ibias_div vss    sg13_lv_nmos w=8u l=0.13u ng=2
* gate pull-up with en low; off with en at vdd 0.1 V under vdd_div
xmpu     nbias  en     vdd_div vdd_div  sg13_lv_pmos w=1u l=0.13u ng=1
* outputs: half the diode each, 50 uA
xmpre    ibpre  nbias  vdd_div vdd_div  sg13_lv_pmos w=16u l=1u ng=4
xmcml    ibcml  nbias  vdd_div vdd_div  sg13_lv_pmos w=16u l=1u ng=4
xmdum    ibdum  nbias  vdd_div vdd_div  sg13_lv_pmos w=16u l=1u ng=4
xwbias   nbias  vss    cparasitic c=20f
.ends lomvco_div_bias

* ----------------------------------------------------------------------------
*  Dummy load on Q: the clock input of the second divider
* ----------------------------------------------------------------------------
.subckt lomvco_div_dummy inp inn ibias en vdd_div vss
xcml     inp inn outp outn ibias en vdd_div vss   lomvco_cmldiv
* the converter's input and wire, as on the divider that hangs on I
xwp      outp   vss  cparasitic c=13f
xwn      outn   vss  cparasitic c=13f
.ends lomvco_div_dummy
