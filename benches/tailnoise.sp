lomvco tailnoise: tail noise at the center tap with and without the filter
* =============================================================================
*  tailnoise.sp  .noise of ct at 2 f0, codes 0 and 7, both tune ends
* =============================================================================
* xdut is the VCO as signed off (the extracted core once it is drawn). xnof
* is the same VCO assembled from the schematic leaves with the filter left
* out. The tap's impedance is nearly the same in both, so the tail's share of
* the noise voltage at ct scales with its noise current into the tap. The
* post script picks the tail's devices from the expanded listing by their
* connections, since the extracted core renames its devices.

.param code=0 vt=0.2 en0=1 ten=10p kick=0
.include benches/lib/rig_linear.spice
.option method=gear reltol=1e-4

.subckt vco_nofilter vdd vss ibias en b2 b1 b0 vtune outp outn ct
xpair    p n vss                            lomvco_pair
xtail    vdd ct ibias en b2 ibuf vss        lomvco_tail
xbank    p n b2 b1 b0 ct vdd vss            lomvco_bank
xwp      p     vss   cparasitic c=20f
xwn      n     vss   cparasitic c=20f
xwct     ct    vss   cparasitic c=20f
xwibuf   ibuf  vss   cparasitic c=10f
xind     p n ct                             lomvco_ind
xfine    p n vtune vss                      lomvco_fine
xbuf     p n outp outn ibuf vdd vss         lomvco_buf
xwp2     p     vss   cparasitic c=10f
xwn2     n     vss   cparasitic c=10f
xwct2    ct    vss   cparasitic c=5f
xwibuf2  ibuf  vss   cparasitic c=20f
xwoutp   outp  vss   cparasitic c=5f
xwoutn   outn  vss   cparasitic c=5f
.ends vco_nofilter

* second sink and load for the unfiltered copy
xmsink2  ibias2 nref 0 0 sg13_lv_nmos w=40u l=1u ng=8
xnof     vdd 0 ibias2 en b2 b1 b0 vtune outp2 outn2 ctnof   vco_nofilter
xdiv2    outp2 outn2 vddb 0                                 divider_input

.control
set num_threads=1
set filetype=ascii
listing e > tailnoise_listing.txt
foreach code 0 7
  foreach vt 0.2 1.0
    alterparam code = $code
    alterparam vt = $vt
    reset
    noise v(xdut.ct) vvdd lin 9 9.6g 11.2g 1
    setplot previous
    write tailnoise_filter_c{$code}_v{$vt}.raw
    destroy all
    noise v(ctnof) vvdd lin 9 9.6g 11.2g 1
    setplot previous
    write tailnoise_bare_c{$code}_v{$vt}.raw
    destroy all
  end
end
.endc
.end
