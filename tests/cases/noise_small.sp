noise_small: source of noise_small.raw for the raw-file tests
* Two 1 kohm resistors in parallel at out and an NMOS in subcircuit xblk
* feeding out through 1 Mohm. Run from this folder with the kit's .spiceinit.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.subckt blk d
xm1 d g 0 0 sg13_lv_nmos w=1u l=1u ng=1
vg g 0 0.5
.ends blk
vin in 0 dc 0 ac 1
r1 out 0 1k
r2 out in 1k
r3 out dm 1meg
vdm dd 0 1.0
rdm dd dm 10k
xblk dm blk
.control
set num_threads=1
set filetype=ascii
noise v(out) vin lin 3 1e8 1e9 1
setplot previous
write noise_small.raw
.endc
.end
