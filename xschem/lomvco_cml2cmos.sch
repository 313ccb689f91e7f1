v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_cml2cmos  CML to CMOS converter} 0 -760 0 0 0.4 0.4 {}
T {NMOS pair with diode loads, mirrored into a rail-to-rail push-pull node} 0 -720 0 0 0.25 0.25 {}
T {en low: reference and tail off, push held low, so out is low and no current flows} 0 -695 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 -540 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 -510 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 0 -480 0 0 {name=p5 lab=vdd_div}
C {devices/iopin.sym} 0 -450 0 0 {name=p6 lab=vss}
T {enable buffer} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -300 0 0 {name=MEN1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l1 lab=en_n}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l4 lab=vss}
T {restores en from the vdd domain on vdd_div} 220 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 -300 0 0 {name=MEN1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -330 0 1 {name=l5 lab=vdd_div}
C {devices/lab_pin.sym} 570 -300 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 610 -270 0 1 {name=l7 lab=en_n}
C {devices/lab_pin.sym} 610 -300 0 1 {name=l8 lab=vdd_div}
T {ratio 2} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 -300 0 0 {name=MEN2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -330 0 1 {name=l9 lab=en_buf}
C {devices/lab_pin.sym} 910 -300 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} 950 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 950 -300 0 1 {name=l12 lab=vss}
T {minimum} 900 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 -300 0 0 {name=MEN2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -330 0 1 {name=l13 lab=vdd_div}
C {devices/lab_pin.sym} 1250 -300 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} 1290 -270 0 1 {name=l15 lab=en_buf}
C {devices/lab_pin.sym} 1290 -300 0 1 {name=l16 lab=vdd_div}
T {ratio 2} 1240 -255 0 0 0.2 0.2 {}
T {bias reference} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MREF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l17 lab=vdd_div}
C {devices/lab_pin.sym} 230 0 0 0 {name=l18 lab=en_n}
C {devices/lab_pin.sym} 270 30 0 1 {name=l19 lab=ref_top}
C {devices/lab_pin.sym} 270 0 0 1 {name=l20 lab=vdd_div}
T {reference switch: cuts the reference with en low} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 590 0 0 0 {name=RREF
w=0.5u
l=80u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 590 -30 0 1 {name=l21 lab=ref_top}
C {devices/lab_pin.sym} 590 30 0 1 {name=l22 lab=bias}
T {42 kohm: 18 uA reference at tt, 13 uA at ss_cold and ss_hot} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 0 0 0 {name=MBIAS
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l23 lab=bias}
C {devices/lab_pin.sym} 910 0 0 0 {name=l24 lab=bias}
C {devices/lab_pin.sym} 950 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 950 0 0 1 {name=l26 lab=vss}
T {reference diode, L 0.5 um for mirror accuracy} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 0 0 0 {name=MBOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -30 0 1 {name=l27 lab=bias}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l28 lab=en_n}
C {devices/lab_pin.sym} 1290 30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1290 0 0 1 {name=l30 lab=vss}
T {grounds the bias line with en low, so every branch is off} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 0 0 0 {name=MTAIL
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 -30 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 1590 0 0 0 {name=l32 lab=bias}
C {devices/lab_pin.sym} 1630 30 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l34 lab=vss}
T {3 times the reference: 63 uA tail at tt, 43 uA at ss_cold} 1580 45 0 0 0.2 0.2 {}
T {input pair and diode loads} 200 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MINP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 270 0 1 {name=l35 lab=diode_l}
C {devices/lab_pin.sym} 230 300 0 0 {name=l36 lab=inp}
C {devices/lab_pin.sym} 270 330 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 270 300 0 1 {name=l38 lab=vss}
T {4 um: about 8 fF per side; DC-coupled, the tail source takes up the input common mode} 220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 300 0 0 {name=MINN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 270 0 1 {name=l39 lab=diode_r}
C {devices/lab_pin.sym} 570 300 0 0 {name=l40 lab=inn}
C {devices/lab_pin.sym} 610 330 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 610 300 0 1 {name=l42 lab=vss}
T {matches MINP} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 300 0 0 {name=MLOADL
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 270 0 1 {name=l43 lab=vdd_div}
C {devices/lab_pin.sym} 910 300 0 0 {name=l44 lab=diode_l}
C {devices/lab_pin.sym} 950 330 0 1 {name=l45 lab=diode_l}
C {devices/lab_pin.sym} 950 300 0 1 {name=l46 lab=vdd_div}
T {diode load: VSG 0.64 V at ss_cold leaves the pair 0.23 V of VDS} 900 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 300 0 0 {name=MLOADR
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 270 0 1 {name=l47 lab=vdd_div}
C {devices/lab_pin.sym} 1250 300 0 0 {name=l48 lab=diode_r}
C {devices/lab_pin.sym} 1290 330 0 1 {name=l49 lab=diode_r}
C {devices/lab_pin.sym} 1290 300 0 1 {name=l50 lab=vdd_div}
T {matches MLOADL} 1240 345 0 0 0.2 0.2 {}
T {push-pull output} 200 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MUP
l=0.13u
w=4.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 570 0 1 {name=l51 lab=vdd_div}
C {devices/lab_pin.sym} 230 600 0 0 {name=l52 lab=diode_l}
C {devices/lab_pin.sym} 270 630 0 1 {name=l53 lab=push}
C {devices/lab_pin.sym} 270 600 0 1 {name=l54 lab=vdd_div}
T {1.5 times the load: pulls push up} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 600 0 0 {name=MCROSS
l=0.13u
w=4.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 570 0 1 {name=l55 lab=vdd_div}
C {devices/lab_pin.sym} 570 600 0 0 {name=l56 lab=diode_r}
C {devices/lab_pin.sym} 610 630 0 1 {name=l57 lab=mirror}
C {devices/lab_pin.sym} 610 600 0 1 {name=l58 lab=vdd_div}
T {matches MUP} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 600 0 0 {name=MMIR
l=0.13u
w=2.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 570 0 1 {name=l59 lab=mirror}
C {devices/lab_pin.sym} 910 600 0 0 {name=l60 lab=mirror}
C {devices/lab_pin.sym} 950 630 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 950 600 0 1 {name=l62 lab=vss}
T {NMOS mirror diode} 900 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 600 0 0 {name=MDOWN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 570 0 1 {name=l63 lab=push}
C {devices/lab_pin.sym} 1250 600 0 0 {name=l64 lab=mirror}
C {devices/lab_pin.sym} 1290 630 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1290 600 0 1 {name=l66 lab=vss}
T {1.11 times MMIR: the extra mirror delays the fall, 2.25 um gave 63% duty at ss_cold} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 600 0 0 {name=MHOLD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 570 0 1 {name=l67 lab=push}
C {devices/lab_pin.sym} 1590 600 0 0 {name=l68 lab=en_n}
C {devices/lab_pin.sym} 1630 630 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1630 600 0 1 {name=l70 lab=vss}
T {holds push low with en low, so out is low} 1580 645 0 0 0.2 0.2 {}
T {output inverters} 200 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=MINV1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 870 0 1 {name=l71 lab=push_n}
C {devices/lab_pin.sym} 230 900 0 0 {name=l72 lab=push}
C {devices/lab_pin.sym} 270 930 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 270 900 0 1 {name=l74 lab=vss}
T {small load on the high-impedance push node} 220 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 900 0 0 {name=MINV1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 870 0 1 {name=l75 lab=vdd_div}
C {devices/lab_pin.sym} 570 900 0 0 {name=l76 lab=push}
C {devices/lab_pin.sym} 610 930 0 1 {name=l77 lab=push_n}
C {devices/lab_pin.sym} 610 900 0 1 {name=l78 lab=vdd_div}
T {ratio 2} 560 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 900 0 0 {name=MINV2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 870 0 1 {name=l79 lab=out}
C {devices/lab_pin.sym} 910 900 0 0 {name=l80 lab=push_n}
C {devices/lab_pin.sym} 950 930 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 950 900 0 1 {name=l82 lab=vss}
T {drives the divider clock, about 5 fF, and the wire} 900 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 900 0 0 {name=MINV2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 870 0 1 {name=l83 lab=vdd_div}
C {devices/lab_pin.sym} 1250 900 0 0 {name=l84 lab=push_n}
C {devices/lab_pin.sym} 1290 930 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 1290 900 0 1 {name=l86 lab=vdd_div}
T {ratio 2} 1240 945 0 0 0.2 0.2 {}
