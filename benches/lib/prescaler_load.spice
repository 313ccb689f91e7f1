* =============================================================================
*  prescaler_load.spice  the chain's first stage as the buffer's load
* =============================================================================
* The prescaler with its bias and wire as in lomvco_div. I and Q each carry
* the running second divider's input as a capacitor (11.5 fF, read from an
* AC run of the divider), so the stages below it cost no simulation time.

.include spice/lomvco_div.spice

.subckt prescaler_load inp inn vdd_div vss ibias_div en
xbias    vdd_div vss ibias_div en ibpre ibcml ibdum                 lomvco_div_bias
xpre     inp inn outi_p outi_n outq_p outq_n ibpre en vdd_div vss   lomvco_prescaler
xdip     outi_p  vss  cparasitic c=11.5f
xdin     outi_n  vss  cparasitic c=11.5f
xdqp     outq_p  vss  cparasitic c=11.5f
xdqn     outq_n  vss  cparasitic c=11.5f

xwinp    inp     vss  cparasitic c=15f
xwinn    inn     vss  cparasitic c=15f
xwip     outi_p  vss  cparasitic c=10f
xwin     outi_n  vss  cparasitic c=10f
xwqp     outq_p  vss  cparasitic c=10f
xwqn     outq_n  vss  cparasitic c=10f
.ends prescaler_load
