* =============================================================================
*  lomvco_ind.spice  lumped center-tapped tank inductor
* =============================================================================
* Two 0.375 nH halves with k = 0.6 give 1.2 nH differential and 75 pH common
* mode at ct. 1.885 ohm in each half sets Q = 10 at 5 GHz differential.

.subckt lomvco_ind p n ct
rp    p   xp   1.885
lp    xp  ct   0.375n
ln    ct  xn   0.375n
rn    xn  n    1.885
kpn   lp  ln   0.6
.ends lomvco_ind
