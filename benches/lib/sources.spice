* =============================================================================
*  sources.spice  supplies, references, enable, code and tune
* =============================================================================
* The deck sets code, vt (vtune), en0 (en level before its edge, 0 or 1) and
* ten (enable edge, 10 ps or later) before including this file.

.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4)}

* supplies: vvdd and vvddd feed the IP alone, so their currents are the IP's
vvdd    vdd     0      {vdd} ac 0
vvddd   vdd_div 0      {vdd_div}
vvddb   vddb    0      {vdd}

* ibias: the PLL bias block's NMOS sink, 300 uA
iref    vddb   nref   300u
xmref   nref   nref   0      0     sg13_lv_nmos w=40u l=1u ng=8
xmsink  ibias  nref   0      0     sg13_lv_nmos w=40u l=1u ng=8

* ibias_div: the bias block's second sink, 100 uA
irefd   vddb   nrefd  100u
xmrefd  nrefd  nrefd  0      0     sg13_lv_nmos w=14u l=1u ng=2
xmsinkd ibias_div nrefd 0    0     sg13_lv_nmos w=14u l=1u ng=2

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
