listing_small: a two-copy PMOS mirror for the tail selection tests
* =============================================================================
*  listing_small.sp  source of tests/cases/listing_small.txt
* =============================================================================
* Generated listing: run in this folder with the kit's .spiceinit and
* PDK=ihp-sg13g2, then keep the device lines of listing_small.txt.

.lib cornerMOSlv.lib mos_tt

.subckt mirror vdd vss tap ibias en other
xmref   gate  gate  vdd   vdd   sg13_lv_pmos w=2u l=0.3u ng=1
xmout   tap   gate  vdd   vdd   sg13_lv_pmos w=2u l=0.3u ng=1
xmen    ibias en    gate  vss   sg13_lv_nmos w=1u l=0.13u ng=1
xminv   other en    vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1
xminvn  other en    vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
xmpair  tap   other vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
.ends mirror

vdd     vdd   0     1.2
ven     en    0     1.2
xa      vdd   0     tapa   ia   en   oa   mirror
xb      vdd   0     tapb   ib   en   ob   mirror
ria     ia    0     10k
rib     ib    0     10k
rta     tapa  0     1k
rtb     tapb  0     1k

.control
listing e > listing_small.txt
.endc
.end
