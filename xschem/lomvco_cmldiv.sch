v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_cmldiv  CML divide-by-2} 0 -760 0 0 0.4 0.4 {}
T {The second latch drives outp and outn; the first drives only the second.} 0 -720 0 0 0.25 0.25 {}
T {The input is AC-coupled: DC-coupled from the prescaler (common mode vdd_div - 0.19 V) the clock pair sat in triode with both devices on and never steered the tail.} 0 -695 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 -540 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 0 -510 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 -480 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 0 -450 0 0 {name=p6 lab=en}
C {devices/iopin.sym} 0 -420 0 0 {name=p7 lab=vdd_div}
C {devices/iopin.sym} 0 -390 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -250 0 0 {name=C1
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -280 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 250 -220 0 1 {name=l2 lab=clk_p}
T {54 fF: 0.79 of the prescaler swing reaches the clock gates, 11 fF seen at inp} 220 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 510 -250 0 0 {name=C2
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -280 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 510 -220 0 1 {name=l4 lab=clk_n}
T {matches C1} 480 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 770 -250 0 0 {name=R1
w=0.5u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -280 0 1 {name=l5 lab=clk_bias}
C {devices/lab_pin.sym} 770 -220 0 1 {name=l6 lab=clk_p}
T {10 kohm: high-pass near 230 MHz} 740 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1030 -250 0 0 {name=R2
w=0.5u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -280 0 1 {name=l7 lab=clk_bias}
C {devices/lab_pin.sym} 1030 -220 0 1 {name=l8 lab=clk_n}
T {matches R1} 1000 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1290 -250 0 0 {name=R3
w=0.5u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -280 0 1 {name=l9 lab=vdd_div}
C {devices/lab_pin.sym} 1290 -220 0 1 {name=l10 lab=clk_bias}
T {10 kohm over 35 kohm: clock bias at 0.78 vdd_div, splits 0.25 V between tail and clock pair at 1.08 V} 1260 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 -250 0 0 {name=R4
w=0.5u
l=69.6u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1550 -280 0 1 {name=l11 lab=clk_bias}
C {devices/lab_pin.sym} 1550 -220 0 1 {name=l12 lab=divider_foot}
T {35 kohm: 27 uA for the bias divider} 1520 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 -250 0 0 {name=MFOOT
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1830 -280 0 1 {name=l13 lab=divider_foot}
C {devices/lab_pin.sym} 1790 -250 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1830 -220 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1830 -250 0 1 {name=l16 lab=vss}
T {cuts the divider current with en low} 1780 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 50 0 0 {name=C3
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 250 20 0 1 {name=l17 lab=clk_bias}
C {devices/lab_pin.sym} 250 80 0 1 {name=l18 lab=vss}
T {150 fF: holds the clock bias against kickback} 220 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 50 0 0 {name=MMA1
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 20 0 1 {name=l19 lab=mid_n}
C {devices/lab_pin.sym} 490 50 0 0 {name=l20 lab=outn}
C {devices/lab_pin.sym} 530 80 0 1 {name=l21 lab=ma_track}
C {devices/lab_pin.sym} 530 50 0 1 {name=l22 lab=vss}
T {6 um: steers 0.2 mA with the other latch swing} 480 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 50 0 0 {name=MMA2
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 20 0 1 {name=l23 lab=mid_p}
C {devices/lab_pin.sym} 750 50 0 0 {name=l24 lab=outp}
C {devices/lab_pin.sym} 790 80 0 1 {name=l25 lab=ma_track}
C {devices/lab_pin.sym} 790 50 0 1 {name=l26 lab=vss}
T {matches the track pair} 740 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 50 0 0 {name=MMA3
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 20 0 1 {name=l27 lab=mid_n}
C {devices/lab_pin.sym} 1010 50 0 0 {name=l28 lab=mid_p}
C {devices/lab_pin.sym} 1050 80 0 1 {name=l29 lab=ma_hold}
C {devices/lab_pin.sym} 1050 50 0 1 {name=l30 lab=vss}
T {12 um: with 8 um the latch free-ran too fast to lock at 2.2 GHz from 0.12 V, ss_hot} 1000 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 50 0 0 {name=MMA4
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1310 20 0 1 {name=l31 lab=mid_p}
C {devices/lab_pin.sym} 1270 50 0 0 {name=l32 lab=mid_n}
C {devices/lab_pin.sym} 1310 80 0 1 {name=l33 lab=ma_hold}
C {devices/lab_pin.sym} 1310 50 0 1 {name=l34 lab=vss}
T {matches the hold pair} 1260 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 50 0 0 {name=MMA5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 20 0 1 {name=l35 lab=ma_track}
C {devices/lab_pin.sym} 1530 50 0 0 {name=l36 lab=clk_p}
C {devices/lab_pin.sym} 1570 80 0 1 {name=l37 lab=ma_tail}
C {devices/lab_pin.sym} 1570 50 0 1 {name=l38 lab=vss}
T {4 um: 3 um missed 0.2 V prescaler swing at ss_hot} 1520 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 50 0 0 {name=MMA6
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1830 20 0 1 {name=l39 lab=ma_hold}
C {devices/lab_pin.sym} 1790 50 0 0 {name=l40 lab=clk_n}
C {devices/lab_pin.sym} 1830 80 0 1 {name=l41 lab=ma_tail}
C {devices/lab_pin.sym} 1830 50 0 1 {name=l42 lab=vss}
T {matches the clock pair} 1780 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 350 0 0 {name=MMA7
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 320 0 1 {name=l43 lab=ma_tail}
C {devices/lab_pin.sym} 230 350 0 0 {name=l44 lab=ibias}
C {devices/lab_pin.sym} 270 380 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 270 350 0 1 {name=l46 lab=vss}
T {64u / 0.5u, 16 fingers: 0.2 mA, four times MREF} 220 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 350 0 0 {name=RMA1
w=2u
l=18.1u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 510 320 0 1 {name=l47 lab=vdd_div}
C {devices/lab_pin.sym} 510 380 0 1 {name=l48 lab=mid_p}
T {2.4 kohm: 0.47 V of I R at 0.2 mA; 1.8 kohm left the latch balanced under a 0.18 V clock at ss_hot} 480 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 770 350 0 0 {name=RMA2
w=2u
l=18.1u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 770 320 0 1 {name=l49 lab=vdd_div}
C {devices/lab_pin.sym} 770 380 0 1 {name=l50 lab=mid_n}
T {matches the load} 740 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 350 0 0 {name=MMB1
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 320 0 1 {name=l51 lab=outn}
C {devices/lab_pin.sym} 1010 350 0 0 {name=l52 lab=mid_p}
C {devices/lab_pin.sym} 1050 380 0 1 {name=l53 lab=mb_track}
C {devices/lab_pin.sym} 1050 350 0 1 {name=l54 lab=vss}
T {as in the first latch} 1000 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 350 0 0 {name=MMB2
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1310 320 0 1 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1270 350 0 0 {name=l56 lab=mid_n}
C {devices/lab_pin.sym} 1310 380 0 1 {name=l57 lab=mb_track}
C {devices/lab_pin.sym} 1310 350 0 1 {name=l58 lab=vss}
T {matches the track pair} 1260 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 350 0 0 {name=MMB3
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 1530 350 0 0 {name=l60 lab=outp}
C {devices/lab_pin.sym} 1570 380 0 1 {name=l61 lab=mb_hold}
C {devices/lab_pin.sym} 1570 350 0 1 {name=l62 lab=vss}
T {as in the first latch} 1520 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 350 0 0 {name=MMB4
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1830 320 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 1790 350 0 0 {name=l64 lab=outn}
C {devices/lab_pin.sym} 1830 380 0 1 {name=l65 lab=mb_hold}
C {devices/lab_pin.sym} 1830 350 0 1 {name=l66 lab=vss}
T {matches the hold pair} 1780 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 650 0 0 {name=MMB5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 620 0 1 {name=l67 lab=mb_track}
C {devices/lab_pin.sym} 230 650 0 0 {name=l68 lab=clk_n}
C {devices/lab_pin.sym} 270 680 0 1 {name=l69 lab=mb_tail}
C {devices/lab_pin.sym} 270 650 0 1 {name=l70 lab=vss}
T {as in the first latch} 220 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 650 0 0 {name=MMB6
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 620 0 1 {name=l71 lab=mb_hold}
C {devices/lab_pin.sym} 490 650 0 0 {name=l72 lab=clk_p}
C {devices/lab_pin.sym} 530 680 0 1 {name=l73 lab=mb_tail}
C {devices/lab_pin.sym} 530 650 0 1 {name=l74 lab=vss}
T {matches the clock pair} 480 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 650 0 0 {name=MMB7
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 620 0 1 {name=l75 lab=mb_tail}
C {devices/lab_pin.sym} 750 650 0 0 {name=l76 lab=ibias}
C {devices/lab_pin.sym} 790 680 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 790 650 0 1 {name=l78 lab=vss}
T {as in the first latch} 740 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1030 650 0 0 {name=RMB1
w=2u
l=18.1u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 620 0 1 {name=l79 lab=vdd_div}
C {devices/lab_pin.sym} 1030 680 0 1 {name=l80 lab=outp}
T {as in the first latch} 1000 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1290 650 0 0 {name=RMB2
w=2u
l=18.1u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 620 0 1 {name=l81 lab=vdd_div}
C {devices/lab_pin.sym} 1290 680 0 1 {name=l82 lab=outn}
T {matches the load} 1260 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 650 0 0 {name=MREF
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 620 0 1 {name=l83 lab=ref_drain}
C {devices/lab_pin.sym} 1530 650 0 0 {name=l84 lab=ibias}
C {devices/lab_pin.sym} 1570 680 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1570 650 0 1 {name=l86 lab=vss}
T {16u / 0.5u: 50 uA from ibias, 3 uA/um for a low tail VDS} 1520 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1810 650 0 0 {name=RREF
w=0.5u
l=7.6u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1810 620 0 1 {name=l87 lab=ibias}
C {devices/lab_pin.sym} 1810 680 0 1 {name=l88 lab=ref_drain}
T {4 kohm: drops the reference drain to the tail VDS, so DIBL does not cost 13% of the tail current} 1780 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 950 0 0 {name=MOFF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 920 0 1 {name=l89 lab=ibias}
C {devices/lab_pin.sym} 230 950 0 0 {name=l90 lab=en_n}
C {devices/lab_pin.sym} 270 980 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 270 950 0 1 {name=l92 lab=vss}
T {grounds the mirror gates with en low} 220 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 950 0 0 {name=MINVP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 920 0 1 {name=l93 lab=vdd_div}
C {devices/lab_pin.sym} 490 950 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 530 980 0 1 {name=l95 lab=en_n}
C {devices/lab_pin.sym} 530 950 0 1 {name=l96 lab=vdd_div}
T {2u / 1u inverter on vdd_div} 480 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 950 0 0 {name=MINVN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 920 0 1 {name=l97 lab=en_n}
C {devices/lab_pin.sym} 750 950 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 790 980 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 790 950 0 1 {name=l100 lab=vss}
T {inverter on vdd_div, so en may sit 0.1 V off either way} 740 995 0 0 0.2 0.2 {}
