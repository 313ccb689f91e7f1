lomvco sensitivity: least input that the prescaler divides, 3.5 to 7 GHz, and its free-running frequency
* =============================================================================
*  sensitivity.sp  prescaler input sensitivity against frequency
* =============================================================================
* The buffer is replaced by its Thevenin form: a sine at its output common
* mode (vdd - 0.24 V) behind its 300 ohm loads. Each run lasts 40 input
* periods at 50 steps a period; the post script reads the last 30.

.param fin=5e9 amp=0.2
.include benches/lib/prescaler_load.spice
.option method=gear reltol=1e-4

* supplies, reference and enable
vvddd   vdd_div 0      {vdd_div}
vvddb   vddb    0      {vdd}
irefd   vddb   nrefd  100u
xmrefd  nrefd  nrefd  0      0     sg13_lv_nmos w=14u l=1u ng=2
xmsinkd ibias_div nrefd 0    0     sg13_lv_nmos w=14u l=1u ng=2
ven     enr    0      {vdd}
ren     enr    en     200

* the buffer as a source
vcm     cm     0      {vdd - 0.24}
vsp     sp     cm     sin(0 {amp/2} {fin})
vsn     sn     cm     sin(0 {-amp/2} {fin})
rsp     sp     inp    300
rsn     sn     inn    300

xload   inp inn vdd_div 0 ibias_div en   prescaler_load

* started tipped, as in the rigs, so a run that fails to divide is the
* prescaler's and not the simulator's balanced latch
.ic v(xload.outi_p)={vdd_div} v(xload.outi_n)={vdd_div - 0.4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn xload.outi_p xload.outi_n xload.outq_p xload.outq_n

foreach fin 3.5e9 3.75e9 4e9 4.25e9 4.5e9 4.75e9 5e9 5.25e9 5.5e9 5.75e9 6e9 6.25e9 6.5e9 6.75e9 7e9
  foreach amp 0.02 0.025 0.031 0.039 0.049 0.061 0.076 0.095 0.119 0.149 0.186 0.233 0.291 0.364 0.455
    alterparam fin = $fin
    alterparam amp = $amp
    reset
    let period = 1 / $fin
    let step = period / 50
    let stop = 40 * period
    tran $&step $&stop 0 $&step
    wrdata sens_f{$fin}_a{$amp}.txt v(inp) v(inn) v(xload.outi_p) v(xload.outi_n) v(xload.outq_p) v(xload.outq_n)
    destroy all
  end
end

* free running: no input
alterparam amp = 0
reset
tran 2p 20n 0 2p
wrdata sens_free.txt v(xload.outi_p) v(xload.outi_n)
.endc
.end
