v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_buf  AC-coupled CML buffer} 0 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -680 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 -650 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 -620 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 0 -590 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 -560 0 0 {name=p5 lab=ibuf}
C {devices/iopin.sym} 0 -530 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -500 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -300 0 0 {name=C1
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -330 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 250 -270 0 1 {name=l2 lab=gp}
T {54 fF: 0.65 of the tank swing reaches the gate} 220 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 510 -300 0 0 {name=C2
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -330 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 510 -270 0 1 {name=l4 lab=gn}
T {matches C1} 480 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 770 -300 0 0 {name=R1
w=0.5u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -330 0 1 {name=l5 lab=vb}
C {devices/lab_pin.sym} 770 -270 0 1 {name=l6 lab=gp}
T {10 kohm: high-pass near 200 MHz} 740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1030 -300 0 0 {name=R2
w=0.5u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -330 0 1 {name=l7 lab=vb}
C {devices/lab_pin.sym} 1030 -270 0 1 {name=l8 lab=gn}
T {matches R1} 1000 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1290 -300 0 0 {name=R3
w=0.5u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1290 -270 0 1 {name=l10 lab=vb}
T {10 kohm: drops 0.3 V for the gate bias} 1260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -300 0 0 {name=M12
l=0.4u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -330 0 1 {name=l11 lab=vb}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l12 lab=ibuf}
C {devices/lab_pin.sym} 1570 -270 0 1 {name=l12a lab=vss}
C {devices/lab_pin.sym} 1570 -300 0 1 {name=l12b lab=vss}
T {3u / 0.4u: 30 uA from ibuf, so vb = vdd - 0.3 V and nothing flows with en low} 1520 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C3
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -30 0 1 {name=l13 lab=vb}
C {devices/lab_pin.sym} 250 30 0 1 {name=l14 lab=vss}
T {150 fF: holds vb against gate kickback} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 0 0 0 {name=M1
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -30 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 490 0 0 0 {name=l16 lab=gp}
C {devices/lab_pin.sym} 530 30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 530 0 0 1 {name=l18 lab=vss}
T {16 um: switches 1.6 mA with 0.18 V gate swing} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 0 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 -30 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 750 0 0 0 {name=l20 lab=gn}
C {devices/lab_pin.sym} 790 30 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 790 0 0 1 {name=l22 lab=vss}
T {matches M1} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1030 0 0 0 {name=R5
w=8u
l=8.7u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1030 30 0 1 {name=l24 lab=outp}
T {300 ohm: 0.48 V peak; 70 um2 for 0.5% matching} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1290 0 0 0 {name=R6
w=8u
l=8.7u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1290 30 0 1 {name=l26 lab=outn}
T {matches R5} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M3
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l27 lab=ibuf}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l28 lab=ibuf}
C {devices/lab_pin.sym} 1570 30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l30 lab=vss}
T {reference unit: 200 uA at 0.16 V overdrive} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M4
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 270 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 230 300 0 0 {name=l32 lab=ibuf}
C {devices/lab_pin.sym} 270 330 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 270 300 0 1 {name=l34 lab=vss}
T {tail unit 1 of 8: 1.6 mA} 220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 300 0 0 {name=M5
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 270 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 490 300 0 0 {name=l36 lab=ibuf}
C {devices/lab_pin.sym} 530 330 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 530 300 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 300 0 0 {name=M6
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 270 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 750 300 0 0 {name=l40 lab=ibuf}
C {devices/lab_pin.sym} 790 330 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 790 300 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 300 0 0 {name=M7
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 270 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1010 300 0 0 {name=l44 lab=ibuf}
C {devices/lab_pin.sym} 1050 330 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1050 300 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 300 0 0 {name=M8
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1310 270 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l48 lab=ibuf}
C {devices/lab_pin.sym} 1310 330 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1310 300 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 300 0 0 {name=M9
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 270 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1530 300 0 0 {name=l52 lab=ibuf}
C {devices/lab_pin.sym} 1570 330 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1570 300 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M10
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 570 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 230 600 0 0 {name=l56 lab=ibuf}
C {devices/lab_pin.sym} 270 630 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 270 600 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 600 0 0 {name=M11
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 570 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 490 600 0 0 {name=l60 lab=ibuf}
C {devices/lab_pin.sym} 530 630 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 530 600 0 1 {name=l62 lab=vss}
