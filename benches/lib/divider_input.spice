* =============================================================================
*  divider_input.spice  CML divider clock input, the buffer's load
* =============================================================================
* Clock pair of the first CML latch of the divider, with its wire from the
* buffer. The latch pairs above it are lumped into rppd loads of the same
* common-mode level. Bias: the divider's own 100 uA reference, mirrored 1:8.

.subckt divider_input ckp ckn vdd vss
* wire from the buffer, 150 um of Metal3 estimated
xwp     ckp   vss   cparasitic c=15f
xwn     ckn   vss   cparasitic c=15f

* clock pair
xm1     da    ckp   cs    vss   sg13_lv_nmos w=8u l=0.13u ng=4
xm2     db    ckn   cs    vss   sg13_lv_nmos w=8u l=0.13u ng=4

* latch pairs lumped as loads
xra     vdd   da    vss   rppd w=2u l=4.3u
xrb     vdd   db    vss   rppd w=2u l=4.3u

* tail, mirrored from the divider's reference
iref    vdd   bias  100u
xmr     bias  bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt1    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt2    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt3    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt4    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt5    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt6    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt7    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
xmt8    cs    bias  vss   vss   sg13_lv_nmos w=2u l=0.4u ng=1
.ends divider_input
