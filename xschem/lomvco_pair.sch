v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_pair  cross-coupled NMOS pair} 0 -560 0 0 0.4 0.4 {}
T {ABBA halves, 80 um each: 160 um per side; 140 um gave gneg 10.26 mS at ss_hot, code 7, under the 10.5 mS budget} 0 -520 0 0 0.25 0.25 {}
T {2 um fingers keep gate resistance low at 6 GHz} 0 -495 0 0 0.25 0.25 {}
T {minimum L for gm per fF} 0 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=n}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1A
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=p}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=n}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M2A
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=n}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=p}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2B
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=n}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=p}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M1B
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l13 lab=p}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l16 lab=vss}
