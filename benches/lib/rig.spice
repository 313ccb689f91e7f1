* =============================================================================
*  rig.spice  lomvco in its application surroundings
* =============================================================================
* The deck sets code, vt (vtune), en0 (en level before its edge, 0 or 1),
* ten (enable edge, 10 ps or later) and kick (differential
* charge injected at t = 0, in coulombs) before including this file.

.include spice/lomvco_core.spice
.include spice/lomvco_ind.spice
.include spice/lomvco.spice
.include benches/lib/divider_input.spice

.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4)}

* supplies: vvdd feeds the IP alone, so its current is the IP's
vvdd    vdd    0      {vdd} ac 0
vvddb   vddb   0      {vdd}

* ibias: the PLL bias block's NMOS sink, 300 uA
iref    vddb   nref   300u
xmref   nref   nref   0      0     sg13_lv_nmos w=40u l=1u ng=8
xmsink  ibias  nref   0      0     sg13_lv_nmos w=40u l=1u ng=8

* enable and band code through the driving gates' output resistance
ven     enr    0      pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+100p} {vdd})
ren     enr    en     200
vb2     b2r    0      {b2*vdd}
rb2     b2r    b2     200
vb1     b1r    0      {b1*vdd}
rb1     b1r    b1     200
vb0     b0r    0      {b0*vdd}
rb0     b0r    b0     200

* vtune from the loop filter
vvt     vtr    0      {vt}
rvt     vtr    vtune  10k

* the VCO and its load
xdut    vdd 0 ibias en b2 b1 b0 vtune outp outn   lomvco
xdiv    outp outn vddb 0                          divider_input

* differential kick: charge kick moved from n to p in 10 ps at t = 0. The
* tank nodes are reached by their flattened names, so the IP keeps its ports.
ikick   xdut.n xdut.p pulse(0 {kick/10p} 0 1p 1p 9p 1)
