v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_tail  switched PMOS tail source} 0 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=ct}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=b2}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=ibuf}
C {devices/iopin.sym} 0 -220 0 0 {name=p7 lab=vss}
T {unit PMOS 12u/0.3u ng=2: about 100 uA, VSG 0.67 V at ss_cold} 300 -520 0 0 0.25 0.25 {}
T {L 0.3 um: gate line near 2 pF so the diode settles in about 1 ns; longer L missed the 5 ns start-up} 300 -495 0 0 0.25 0.25 {}
T {local en and b2 buffers} 300 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=MINV1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l1 lab=en_n}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=MINV1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=en_n}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -340 0 0 {name=MINV2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l9 lab=en_buf}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l11 lab=en_n}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=MINV2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l13 lab=en_buf}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l15 lab=en_n}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MINV3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l17 lab=b2_n}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l19 lab=b2}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=MINV3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l21 lab=b2_n}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l23 lab=b2}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=MINV4P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l25 lab=b2_buf}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l27 lab=b2_n}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -260 0 0 {name=MINV4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l29 lab=b2_buf}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l31 lab=b2_n}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l32 lab=vss}
T {reference switch: 40 um NMOS keeps ibias within 35 mV of the gate line at ss_cold} 1200 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 0 {name=MENN
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l34 lab=gate}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l35 lab=en_buf}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=MENP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l37 lab=gate}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l39 lab=en_n}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l40 lab=vdd}
T {gate line pull-ups} 1400 -405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=MOFF
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l41 lab=gate}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l43 lab=en_buf}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MOFFB2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l45 lab=gate_b2}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l47 lab=b2_buf}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l48 lab=vdd}
T {b2 gate switch: 40 um each, MB2P well on gate_b2 so it still conducts near mid-rail at 1.08 V} 1600 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -340 0 0 {name=MB2N
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l49 lab=gate}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l50 lab=gate_b2}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l51 lab=b2_buf}
C {devices/lab_pin.sym} 1620 -340 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=MB2P
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l53 lab=gate_b2}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l54 lab=gate}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l55 lab=b2_n}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l56 lab=gate_b2}
T {reference, 3 units for 300 uA} 300 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MREF1
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l57 lab=gate}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l59 lab=gate}
C {devices/lab_pin.sym} 320 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MREF2
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 30 0 1 {name=l61 lab=gate}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l63 lab=gate}
C {devices/lab_pin.sym} 460 0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=MREF3
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l65 lab=gate}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l67 lab=gate}
C {devices/lab_pin.sym} 600 0 0 1 {name=l68 lab=vdd}
T {start-up kick: MKICK pulls the gate line down until MDET (one unit) outruns MDETPD near VSG = VT, so it stops before the final gate voltage} 820 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MDET
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 30 0 1 {name=l69 lab=detect}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l71 lab=gate}
C {devices/lab_pin.sym} 840 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MDETPD
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l73 lab=detect}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 960 0 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -40 0 0 {name=MKINVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l77 lab=kick_pu}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l79 lab=detect}
C {devices/lab_pin.sym} 1160 -40 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 40 0 0 {name=MKINVN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 10 0 1 {name=l81 lab=kick_on}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l83 lab=detect}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -40 0 0 {name=MKICK
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l85 lab=gate}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l86 lab=kick_mid}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l87 lab=kick_on}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MKEN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l89 lab=kick_mid}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l91 lab=en_buf}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -40 0 0 {name=MKARMP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l321 lab=kick_on}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l322 lab=kick_pu}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l323 lab=kick_done}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MKARMN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l325 lab=kick_on}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l327 lab=kick_done}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l328 lab=vss}
T {kick latch: kick_done sets on the first detect and clears while en is low, so with ibias open the kick fires once and the tail stays off; minimum devices, kick_on is already high at the enable edge} 1500 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -40 0 0 {name=MDONEP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -10 0 1 {name=l329 lab=done_pu}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l331 lab=kick_on}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -40 0 0 {name=MDONEP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -10 0 1 {name=l333 lab=kick_done}
C {devices/lab_pin.sym} 1880 -70 0 1 {name=l334 lab=done_pu}
C {devices/lab_pin.sym} 1840 -40 0 0 {name=l335 lab=en_n}
C {devices/lab_pin.sym} 1880 -40 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 40 0 0 {name=MDONEN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 10 0 1 {name=l337 lab=kick_done}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l339 lab=kick_on}
C {devices/lab_pin.sym} 1720 40 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 40 0 0 {name=MDONEN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 10 0 1 {name=l341 lab=kick_done}
C {devices/lab_pin.sym} 1880 70 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} 1840 40 0 0 {name=l343 lab=en_n}
C {devices/lab_pin.sym} 1880 40 0 1 {name=l344 lab=vss}
T {main segment, 36 units: 3.45 mA at tt, 3.15 mA at ss_cold; 41 units gave 9.3 mW at tt} 300 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MMAIN1
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 290 0 1 {name=l93 lab=ct}
C {devices/lab_pin.sym} 320 230 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l95 lab=gate}
C {devices/lab_pin.sym} 320 260 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 260 0 0 {name=MMAIN2
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 290 0 1 {name=l97 lab=ct}
C {devices/lab_pin.sym} 460 230 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 420 260 0 0 {name=l99 lab=gate}
C {devices/lab_pin.sym} 460 260 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 260 0 0 {name=MMAIN3
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 290 0 1 {name=l101 lab=ct}
C {devices/lab_pin.sym} 600 230 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 560 260 0 0 {name=l103 lab=gate}
C {devices/lab_pin.sym} 600 260 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MMAIN4
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 290 0 1 {name=l105 lab=ct}
C {devices/lab_pin.sym} 740 230 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 700 260 0 0 {name=l107 lab=gate}
C {devices/lab_pin.sym} 740 260 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 260 0 0 {name=MMAIN5
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 290 0 1 {name=l109 lab=ct}
C {devices/lab_pin.sym} 880 230 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 840 260 0 0 {name=l111 lab=gate}
C {devices/lab_pin.sym} 880 260 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=MMAIN6
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l113 lab=ct}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 980 260 0 0 {name=l115 lab=gate}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=MMAIN7
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l117 lab=ct}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l119 lab=gate}
C {devices/lab_pin.sym} 1160 260 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MMAIN8
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l121 lab=ct}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l123 lab=gate}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 260 0 0 {name=MMAIN9
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l125 lab=ct}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l127 lab=gate}
C {devices/lab_pin.sym} 1440 260 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MMAIN10
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l129 lab=ct}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l131 lab=gate}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MMAIN11
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l133 lab=ct}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l135 lab=gate}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 260 0 0 {name=MMAIN12
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 290 0 1 {name=l137 lab=ct}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l139 lab=gate}
C {devices/lab_pin.sym} 1860 260 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 420 0 0 {name=MMAIN13
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 450 0 1 {name=l141 lab=ct}
C {devices/lab_pin.sym} 320 390 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 280 420 0 0 {name=l143 lab=gate}
C {devices/lab_pin.sym} 320 420 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 420 0 0 {name=MMAIN14
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 450 0 1 {name=l145 lab=ct}
C {devices/lab_pin.sym} 460 390 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 420 420 0 0 {name=l147 lab=gate}
C {devices/lab_pin.sym} 460 420 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 420 0 0 {name=MMAIN15
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 450 0 1 {name=l149 lab=ct}
C {devices/lab_pin.sym} 600 390 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 560 420 0 0 {name=l151 lab=gate}
C {devices/lab_pin.sym} 600 420 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 420 0 0 {name=MMAIN16
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 450 0 1 {name=l153 lab=ct}
C {devices/lab_pin.sym} 740 390 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 700 420 0 0 {name=l155 lab=gate}
C {devices/lab_pin.sym} 740 420 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 420 0 0 {name=MMAIN17
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 450 0 1 {name=l157 lab=ct}
C {devices/lab_pin.sym} 880 390 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 840 420 0 0 {name=l159 lab=gate}
C {devices/lab_pin.sym} 880 420 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=MMAIN18
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l161 lab=ct}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 980 420 0 0 {name=l163 lab=gate}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 420 0 0 {name=MMAIN19
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 450 0 1 {name=l165 lab=ct}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l167 lab=gate}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 420 0 0 {name=MMAIN20
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l169 lab=ct}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l171 lab=gate}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 420 0 0 {name=MMAIN21
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 450 0 1 {name=l173 lab=ct}
C {devices/lab_pin.sym} 1440 390 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l175 lab=gate}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 0 0 {name=MMAIN22
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l177 lab=ct}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l179 lab=gate}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 420 0 0 {name=MMAIN23
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l181 lab=ct}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l183 lab=gate}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 420 0 0 {name=MMAIN24
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 450 0 1 {name=l185 lab=ct}
C {devices/lab_pin.sym} 1860 390 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l187 lab=gate}
C {devices/lab_pin.sym} 1860 420 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MMAIN25
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 610 0 1 {name=l189 lab=ct}
C {devices/lab_pin.sym} 320 550 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 280 580 0 0 {name=l191 lab=gate}
C {devices/lab_pin.sym} 320 580 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 580 0 0 {name=MMAIN26
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 610 0 1 {name=l193 lab=ct}
C {devices/lab_pin.sym} 460 550 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 420 580 0 0 {name=l195 lab=gate}
C {devices/lab_pin.sym} 460 580 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 580 0 0 {name=MMAIN27
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 610 0 1 {name=l197 lab=ct}
C {devices/lab_pin.sym} 600 550 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 560 580 0 0 {name=l199 lab=gate}
C {devices/lab_pin.sym} 600 580 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 580 0 0 {name=MMAIN28
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 610 0 1 {name=l201 lab=ct}
C {devices/lab_pin.sym} 740 550 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 700 580 0 0 {name=l203 lab=gate}
C {devices/lab_pin.sym} 740 580 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 580 0 0 {name=MMAIN29
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 610 0 1 {name=l205 lab=ct}
C {devices/lab_pin.sym} 880 550 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 840 580 0 0 {name=l207 lab=gate}
C {devices/lab_pin.sym} 880 580 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 580 0 0 {name=MMAIN30
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l209 lab=ct}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 980 580 0 0 {name=l211 lab=gate}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 580 0 0 {name=MMAIN31
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 610 0 1 {name=l213 lab=ct}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l215 lab=gate}
C {devices/lab_pin.sym} 1160 580 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 580 0 0 {name=MMAIN32
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l217 lab=ct}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1260 580 0 0 {name=l219 lab=gate}
C {devices/lab_pin.sym} 1300 580 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 580 0 0 {name=MMAIN33
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 610 0 1 {name=l221 lab=ct}
C {devices/lab_pin.sym} 1440 550 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1400 580 0 0 {name=l223 lab=gate}
C {devices/lab_pin.sym} 1440 580 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 580 0 0 {name=MMAIN34
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l225 lab=ct}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l227 lab=gate}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 580 0 0 {name=MMAIN35
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l229 lab=ct}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 1680 580 0 0 {name=l231 lab=gate}
C {devices/lab_pin.sym} 1720 580 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 580 0 0 {name=MMAIN36
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 610 0 1 {name=l233 lab=ct}
C {devices/lab_pin.sym} 1860 550 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l235 lab=gate}
C {devices/lab_pin.sym} 1860 580 0 1 {name=l236 lab=vdd}
T {b2 segment, 12 units: 1.15 mA at tt, switched at the gate only} 300 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MB2_1
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l257 lab=ct}
C {devices/lab_pin.sym} 320 970 0 1 {name=l258 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l259 lab=gate_b2}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1000 0 0 {name=MB2_2
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1030 0 1 {name=l261 lab=ct}
C {devices/lab_pin.sym} 460 970 0 1 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l263 lab=gate_b2}
C {devices/lab_pin.sym} 460 1000 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1000 0 0 {name=MB2_3
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l265 lab=ct}
C {devices/lab_pin.sym} 600 970 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l267 lab=gate_b2}
C {devices/lab_pin.sym} 600 1000 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MB2_4
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l269 lab=ct}
C {devices/lab_pin.sym} 740 970 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l271 lab=gate_b2}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1000 0 0 {name=MB2_5
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1030 0 1 {name=l273 lab=ct}
C {devices/lab_pin.sym} 880 970 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l275 lab=gate_b2}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MB2_6
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l277 lab=ct}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l279 lab=gate_b2}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1000 0 0 {name=MB2_7
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1030 0 1 {name=l281 lab=ct}
C {devices/lab_pin.sym} 1160 970 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l283 lab=gate_b2}
C {devices/lab_pin.sym} 1160 1000 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=MB2_8
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l285 lab=ct}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l287 lab=gate_b2}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1000 0 0 {name=MB2_9
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 1030 0 1 {name=l289 lab=ct}
C {devices/lab_pin.sym} 1440 970 0 1 {name=l290 lab=vdd}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l291 lab=gate_b2}
C {devices/lab_pin.sym} 1440 1000 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MB2_10
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l293 lab=ct}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l295 lab=gate_b2}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MB2_11
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l297 lab=ct}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l299 lab=gate_b2}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1000 0 0 {name=MB2_12
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 1030 0 1 {name=l301 lab=ct}
C {devices/lab_pin.sym} 1860 970 0 1 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l303 lab=gate_b2}
C {devices/lab_pin.sym} 1860 1000 0 1 {name=l304 lab=vdd}
T {buffer bias, 2 units: 182 to 210 uA over corners} 300 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1420 0 0 {name=MIBUF1
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l313 lab=ibuf}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l314 lab=vdd}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l315 lab=gate}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1420 0 0 {name=MIBUF2
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1450 0 1 {name=l317 lab=ibuf}
C {devices/lab_pin.sym} 460 1390 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l319 lab=gate}
C {devices/lab_pin.sym} 460 1420 0 1 {name=l320 lab=vdd}
