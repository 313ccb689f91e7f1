v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_bank  3-bit switched cmim bank} 0 -760 0 0 0.4 0.4 {}
T {code = 4 b2 + 2 b1 + b0, a high bit switches its units on (lower frequency)} 0 -720 0 0 0.25 0.25 {}
T {off plates sit at ct through rppd, on plates are pulled to vss} 0 -695 0 0 0.25 0.25 {}
T {no padding capacitor: the drawn wiring and devices of the extracted core place the bands, with the widest margins at the crossings without it} 0 -670 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 0 -610 0 0 {name=p2 lab=n}
C {devices/iopin.sym} 0 -580 0 0 {name=p3 lab=b2}
C {devices/iopin.sym} 0 -550 0 0 {name=p4 lab=b1}
C {devices/iopin.sym} 0 -520 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} 0 -490 0 0 {name=p6 lab=ct}
C {devices/iopin.sym} 0 -460 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -430 0 0 {name=p8 lab=vss}
T {bit buffers} 300 -640 0 0 0.3 0.3 {}
T {1u / 2u: static gate drive, sized for leakage and area only} 300 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=MPB0A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l1 lab=b0_n}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l3 lab=b0}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=MNB0A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l5 lab=b0_n}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l7 lab=b0}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -520 0 0 {name=MPB0B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l9 lab=on0}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 480 -520 0 0 {name=l11 lab=b0_n}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -420 0 0 {name=MNB0B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l13 lab=on0}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l15 lab=b0_n}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=MPB1A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -490 0 1 {name=l17 lab=b1_n}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l19 lab=b1}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=MNB1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l21 lab=b1_n}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l23 lab=b1}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -520 0 0 {name=MPB1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l25 lab=on1}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l27 lab=b1_n}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=MNB1B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l29 lab=on1}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l31 lab=b1_n}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -520 0 0 {name=MPB2A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -490 0 1 {name=l33 lab=b2_n}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l35 lab=b2}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -420 0 0 {name=MNB2A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l37 lab=b2_n}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l39 lab=b2}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -520 0 0 {name=MPB2B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l41 lab=on2}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l43 lab=b2_n}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -420 0 0 {name=MNB2B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l45 lab=on2}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l47 lab=b2_n}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l48 lab=vss}
T {units} 0 -300 0 0 0.3 0.3 {}
T {cmim 9.7u x 9.7u: 50 fF step per unit at typical (on minus off, differential)} 0 -270 0 0 0.25 0.25 {}
T {switch 90u / 0.13u, 30 fingers: on-unit Q above 40 at ss_hot 4.33 GHz} 0 -245 0 0 0.25 0.25 {}
T {pull-downs 1u / 0.13u: hold on plates near vss against the rppd current} 0 -220 0 0 0.25 0.25 {}
T {rppd 0.5u, four legs of 47.45u (b=3, 192u in all, about 100 kOhm), folded to lie under the bank caps: 7 uA per plate from ct when on, small off-state loss} 0 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -80 0 0 {name=CP1
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l49 lab=p}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l50 lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 100 -80 0 0 {name=CN1
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -110 0 1 {name=l51 lab=n}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l52 lab=plate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MS1
l=0.13u
w=90u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 30 0 1 {name=l53 lab=plate_p1}
C {devices/lab_pin.sym} 80 90 0 1 {name=l54 lab=plate_n1}
C {devices/lab_pin.sym} 40 60 0 0 {name=l55 lab=on0}
C {devices/lab_pin.sym} 80 60 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 180 0 0 {name=MA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 150 0 1 {name=l57 lab=plate_p1}
C {devices/lab_pin.sym} 80 210 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 40 180 0 0 {name=l59 lab=on0}
C {devices/lab_pin.sym} 80 180 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 150 0 1 {name=l61 lab=plate_n1}
C {devices/lab_pin.sym} 220 210 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 180 180 0 0 {name=l63 lab=on0}
C {devices/lab_pin.sym} 220 180 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RA1
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 0 290 0 1 {name=l65 lab=ct}
C {devices/lab_pin.sym} 0 350 0 1 {name=l66 lab=plate_p1}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RB1
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 100 290 0 1 {name=l67 lab=ct}
C {devices/lab_pin.sym} 100 350 0 1 {name=l68 lab=plate_n1}
C {sg13g2_pr/cap_cmim.sym} 420 -80 0 0 {name=CP2
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l69 lab=p}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l70 lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 520 -80 0 0 {name=CN2
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l71 lab=n}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l72 lab=plate_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MS2
l=0.13u
w=90u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 30 0 1 {name=l73 lab=plate_p2}
C {devices/lab_pin.sym} 500 90 0 1 {name=l74 lab=plate_n2}
C {devices/lab_pin.sym} 460 60 0 0 {name=l75 lab=on1}
C {devices/lab_pin.sym} 500 60 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 180 0 0 {name=MA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 150 0 1 {name=l77 lab=plate_p2}
C {devices/lab_pin.sym} 500 210 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 460 180 0 0 {name=l79 lab=on1}
C {devices/lab_pin.sym} 500 180 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 180 0 0 {name=MB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 640 150 0 1 {name=l81 lab=plate_n2}
C {devices/lab_pin.sym} 640 210 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 600 180 0 0 {name=l83 lab=on1}
C {devices/lab_pin.sym} 640 180 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 420 320 0 0 {name=RA2
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 420 290 0 1 {name=l85 lab=ct}
C {devices/lab_pin.sym} 420 350 0 1 {name=l86 lab=plate_p2}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=RB2
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 520 290 0 1 {name=l87 lab=ct}
C {devices/lab_pin.sym} 520 350 0 1 {name=l88 lab=plate_n2}
C {sg13g2_pr/cap_cmim.sym} 840 -80 0 0 {name=CP3
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l89 lab=p}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l90 lab=plate_p3}
C {sg13g2_pr/cap_cmim.sym} 940 -80 0 0 {name=CN3
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l91 lab=n}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l92 lab=plate_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MS3
l=0.13u
w=90u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l93 lab=plate_p3}
C {devices/lab_pin.sym} 920 90 0 1 {name=l94 lab=plate_n3}
C {devices/lab_pin.sym} 880 60 0 0 {name=l95 lab=on1}
C {devices/lab_pin.sym} 920 60 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MA3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 150 0 1 {name=l97 lab=plate_p3}
C {devices/lab_pin.sym} 920 210 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 880 180 0 0 {name=l99 lab=on1}
C {devices/lab_pin.sym} 920 180 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MB3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l101 lab=plate_n3}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l103 lab=on1}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=RA3
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 840 290 0 1 {name=l105 lab=ct}
C {devices/lab_pin.sym} 840 350 0 1 {name=l106 lab=plate_p3}
C {sg13g2_pr/rppd.sym} 940 320 0 0 {name=RB3
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 940 290 0 1 {name=l107 lab=ct}
C {devices/lab_pin.sym} 940 350 0 1 {name=l108 lab=plate_n3}
C {sg13g2_pr/cap_cmim.sym} 1260 -80 0 0 {name=CP4
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l109 lab=p}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l110 lab=plate_p4}
C {sg13g2_pr/cap_cmim.sym} 1360 -80 0 0 {name=CN4
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -110 0 1 {name=l111 lab=n}
C {devices/lab_pin.sym} 1360 -50 0 1 {name=l112 lab=plate_n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 60 0 0 {name=MS4
l=0.13u
w=90u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l113 lab=plate_p4}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l114 lab=plate_n4}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l115 lab=on2}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 180 0 0 {name=MA4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l117 lab=plate_p4}
C {devices/lab_pin.sym} 1340 210 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l119 lab=on2}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 180 0 0 {name=MB4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 150 0 1 {name=l121 lab=plate_n4}
C {devices/lab_pin.sym} 1480 210 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1440 180 0 0 {name=l123 lab=on2}
C {devices/lab_pin.sym} 1480 180 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=RA4
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l125 lab=ct}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l126 lab=plate_p4}
C {sg13g2_pr/rppd.sym} 1360 320 0 0 {name=RB4
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 1360 290 0 1 {name=l127 lab=ct}
C {devices/lab_pin.sym} 1360 350 0 1 {name=l128 lab=plate_n4}
C {sg13g2_pr/cap_cmim.sym} 1680 -80 0 0 {name=CP5
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -110 0 1 {name=l129 lab=p}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l130 lab=plate_p5}
C {sg13g2_pr/cap_cmim.sym} 1780 -80 0 0 {name=CN5
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -110 0 1 {name=l131 lab=n}
C {devices/lab_pin.sym} 1780 -50 0 1 {name=l132 lab=plate_n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 60 0 0 {name=MS5
l=0.13u
w=90u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l133 lab=plate_p5}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l134 lab=plate_n5}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l135 lab=on2}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 180 0 0 {name=MA5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l137 lab=plate_p5}
C {devices/lab_pin.sym} 1760 210 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l139 lab=on2}
C {devices/lab_pin.sym} 1760 180 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 180 0 0 {name=MB5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 150 0 1 {name=l141 lab=plate_n5}
C {devices/lab_pin.sym} 1900 210 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1860 180 0 0 {name=l143 lab=on2}
C {devices/lab_pin.sym} 1900 180 0 1 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 320 0 0 {name=RA5
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l145 lab=ct}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l146 lab=plate_p5}
C {sg13g2_pr/rppd.sym} 1780 320 0 0 {name=RB5
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l147 lab=ct}
C {devices/lab_pin.sym} 1780 350 0 1 {name=l148 lab=plate_n5}
C {sg13g2_pr/cap_cmim.sym} 2100 -80 0 0 {name=CP6
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l149 lab=p}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l150 lab=plate_p6}
C {sg13g2_pr/cap_cmim.sym} 2200 -80 0 0 {name=CN6
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -110 0 1 {name=l151 lab=n}
C {devices/lab_pin.sym} 2200 -50 0 1 {name=l152 lab=plate_n6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 60 0 0 {name=MS6
l=0.13u
w=90u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l153 lab=plate_p6}
C {devices/lab_pin.sym} 2180 90 0 1 {name=l154 lab=plate_n6}
C {devices/lab_pin.sym} 2140 60 0 0 {name=l155 lab=on2}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 180 0 0 {name=MA6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 150 0 1 {name=l157 lab=plate_p6}
C {devices/lab_pin.sym} 2180 210 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2140 180 0 0 {name=l159 lab=on2}
C {devices/lab_pin.sym} 2180 180 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=MB6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l161 lab=plate_n6}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 2280 180 0 0 {name=l163 lab=on2}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l164 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=RA6
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l165 lab=ct}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l166 lab=plate_p6}
C {sg13g2_pr/rppd.sym} 2200 320 0 0 {name=RB6
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 2200 290 0 1 {name=l167 lab=ct}
C {devices/lab_pin.sym} 2200 350 0 1 {name=l168 lab=plate_n6}
C {sg13g2_pr/cap_cmim.sym} 2520 -80 0 0 {name=CP7
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -110 0 1 {name=l169 lab=p}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l170 lab=plate_p7}
C {sg13g2_pr/cap_cmim.sym} 2620 -80 0 0 {name=CN7
model=cap_cmim
w=9.7u
l=9.7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l171 lab=n}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l172 lab=plate_n7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 60 0 0 {name=MS7
l=0.13u
w=90u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l173 lab=plate_p7}
C {devices/lab_pin.sym} 2600 90 0 1 {name=l174 lab=plate_n7}
C {devices/lab_pin.sym} 2560 60 0 0 {name=l175 lab=on2}
C {devices/lab_pin.sym} 2600 60 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 180 0 0 {name=MA7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 150 0 1 {name=l177 lab=plate_p7}
C {devices/lab_pin.sym} 2600 210 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2560 180 0 0 {name=l179 lab=on2}
C {devices/lab_pin.sym} 2600 180 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 180 0 0 {name=MB7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 150 0 1 {name=l181 lab=plate_n7}
C {devices/lab_pin.sym} 2740 210 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2700 180 0 0 {name=l183 lab=on2}
C {devices/lab_pin.sym} 2740 180 0 1 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 2520 320 0 0 {name=RA7
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 2520 290 0 1 {name=l185 lab=ct}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l186 lab=plate_p7}
C {sg13g2_pr/rppd.sym} 2620 320 0 0 {name=RB7
w=0.5u
l=47.45u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l187 lab=ct}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l188 lab=plate_n7}
