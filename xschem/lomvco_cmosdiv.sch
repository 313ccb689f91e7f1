v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_cmosdiv  CMOS divide-by-4} 0 -760 0 0 0.4 0.4 {}
T {two TSPC toggle flops on rising edges; out = in/4, duty set by one edge only} 0 -720 0 0 0.25 0.25 {}
T {en low: both QN nodes reset high with the clocks held low, so out is low} 0 -695 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -540 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 -510 0 0 {name=p4 lab=vdd_div}
C {devices/iopin.sym} 0 -480 0 0 {name=p5 lab=vss}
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
T {flop a: TSPC, D tied to QN (in/2)} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MA1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l17 lab=vdd_div}
C {devices/lab_pin.sym} 230 0 0 0 {name=l18 lab=a_qn}
C {devices/lab_pin.sym} 270 30 0 1 {name=l19 lab=a_stack1}
C {devices/lab_pin.sym} 270 0 0 1 {name=l20 lab=vdd_div}
T {first stage, D input} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 0 0 0 {name=MA2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -30 0 1 {name=l21 lab=a_stack1}
C {devices/lab_pin.sym} 570 0 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 610 30 0 1 {name=l23 lab=a_stage1}
C {devices/lab_pin.sym} 610 0 0 1 {name=l24 lab=vdd_div}
T {clocked, open with the clock low} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 0 0 0 {name=MA1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l25 lab=a_stage1}
C {devices/lab_pin.sym} 910 0 0 0 {name=l26 lab=a_qn}
C {devices/lab_pin.sym} 950 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 950 0 0 1 {name=l28 lab=vss}
T {half width: stage1 only has to discharge while the clock is low} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 0 0 0 {name=MA3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -30 0 1 {name=l29 lab=vdd_div}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 1290 30 0 1 {name=l31 lab=a_stage2}
C {devices/lab_pin.sym} 1290 0 0 1 {name=l32 lab=vdd_div}
T {precharges stage2 with the clock low} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 0 0 0 {name=MA2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 -30 0 1 {name=l33 lab=a_stage2}
C {devices/lab_pin.sym} 1590 0 0 0 {name=l34 lab=a_stage1}
C {devices/lab_pin.sym} 1630 30 0 1 {name=l35 lab=a_stack2}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l36 lab=vss}
T {evaluates stage2 on the rising clock} 1580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 0 0 0 {name=MA3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -30 0 1 {name=l37 lab=a_stack2}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 1970 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1970 0 0 1 {name=l40 lab=vss}
T {clocked foot} 1920 45 0 0 0.2 0.2 {}
T {flop a: output stage and reset} 200 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=MA4P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 270 0 1 {name=l41 lab=vdd_div}
C {devices/lab_pin.sym} 230 300 0 0 {name=l42 lab=a_stage2}
C {devices/lab_pin.sym} 270 330 0 1 {name=l43 lab=a_qn}
C {devices/lab_pin.sym} 270 300 0 1 {name=l44 lab=vdd_div}
T {1 um at minimum L: ss_hot at 1.55 GHz} 220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 300 0 0 {name=MA4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 270 0 1 {name=l45 lab=a_qn}
C {devices/lab_pin.sym} 570 300 0 0 {name=l46 lab=in}
C {devices/lab_pin.sym} 610 330 0 1 {name=l47 lab=a_stack3}
C {devices/lab_pin.sym} 610 300 0 1 {name=l48 lab=vss}
T {clocked} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 300 0 0 {name=MA5N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 270 0 1 {name=l49 lab=a_stack3}
C {devices/lab_pin.sym} 910 300 0 0 {name=l50 lab=a_stage2}
C {devices/lab_pin.sym} 950 330 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 950 300 0 1 {name=l52 lab=vss}
T {matches M4N} 900 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 300 0 0 {name=MARST
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 270 0 1 {name=l53 lab=vdd_div}
C {devices/lab_pin.sym} 1250 300 0 0 {name=l54 lab=en_buf}
C {devices/lab_pin.sym} 1290 330 0 1 {name=l55 lab=a_qn}
C {devices/lab_pin.sym} 1290 300 0 1 {name=l56 lab=vdd_div}
T {reset: QN high with en low; no contention while the clock is held low} 1240 345 0 0 0.2 0.2 {}
T {half-rate buffer} 200 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MHALFN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 570 0 1 {name=l57 lab=half}
C {devices/lab_pin.sym} 230 600 0 0 {name=l58 lab=a_qn}
C {devices/lab_pin.sym} 270 630 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 270 600 0 1 {name=l60 lab=vss}
T {isolates a_qn; half is low in reset} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 600 0 0 {name=MHALFP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 570 0 1 {name=l61 lab=vdd_div}
C {devices/lab_pin.sym} 570 600 0 0 {name=l62 lab=a_qn}
C {devices/lab_pin.sym} 610 630 0 1 {name=l63 lab=half}
C {devices/lab_pin.sym} 610 600 0 1 {name=l64 lab=vdd_div}
T {ratio 2} 560 645 0 0 0.2 0.2 {}
T {flop b: TSPC, D tied to QN (in/4)} 200 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=MB1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 870 0 1 {name=l65 lab=vdd_div}
C {devices/lab_pin.sym} 230 900 0 0 {name=l66 lab=b_qn}
C {devices/lab_pin.sym} 270 930 0 1 {name=l67 lab=b_stack1}
C {devices/lab_pin.sym} 270 900 0 1 {name=l68 lab=vdd_div}
T {first stage, D input} 220 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 900 0 0 {name=MB2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 870 0 1 {name=l69 lab=b_stack1}
C {devices/lab_pin.sym} 570 900 0 0 {name=l70 lab=half}
C {devices/lab_pin.sym} 610 930 0 1 {name=l71 lab=b_stage1}
C {devices/lab_pin.sym} 610 900 0 1 {name=l72 lab=vdd_div}
T {clocked, open with the clock low} 560 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 900 0 0 {name=MB1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 870 0 1 {name=l73 lab=b_stage1}
C {devices/lab_pin.sym} 910 900 0 0 {name=l74 lab=b_qn}
C {devices/lab_pin.sym} 950 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 950 900 0 1 {name=l76 lab=vss}
T {half width: stage1 only has to discharge while the clock is low} 900 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 900 0 0 {name=MB3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 870 0 1 {name=l77 lab=vdd_div}
C {devices/lab_pin.sym} 1250 900 0 0 {name=l78 lab=half}
C {devices/lab_pin.sym} 1290 930 0 1 {name=l79 lab=b_stage2}
C {devices/lab_pin.sym} 1290 900 0 1 {name=l80 lab=vdd_div}
T {precharges stage2 with the clock low} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 900 0 0 {name=MB2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 870 0 1 {name=l81 lab=b_stage2}
C {devices/lab_pin.sym} 1590 900 0 0 {name=l82 lab=b_stage1}
C {devices/lab_pin.sym} 1630 930 0 1 {name=l83 lab=b_stack2}
C {devices/lab_pin.sym} 1630 900 0 1 {name=l84 lab=vss}
T {evaluates stage2 on the rising clock} 1580 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 900 0 0 {name=MB3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 870 0 1 {name=l85 lab=b_stack2}
C {devices/lab_pin.sym} 1930 900 0 0 {name=l86 lab=half}
C {devices/lab_pin.sym} 1970 930 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1970 900 0 1 {name=l88 lab=vss}
T {clocked foot} 1920 945 0 0 0.2 0.2 {}
T {flop b: output stage and reset} 200 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MB4P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 1170 0 1 {name=l89 lab=vdd_div}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l90 lab=b_stage2}
C {devices/lab_pin.sym} 270 1230 0 1 {name=l91 lab=b_qn}
C {devices/lab_pin.sym} 270 1200 0 1 {name=l92 lab=vdd_div}
T {1 um at minimum L: ss_hot at 1.55 GHz} 220 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 1200 0 0 {name=MB4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 1170 0 1 {name=l93 lab=b_qn}
C {devices/lab_pin.sym} 570 1200 0 0 {name=l94 lab=half}
C {devices/lab_pin.sym} 610 1230 0 1 {name=l95 lab=b_stack3}
C {devices/lab_pin.sym} 610 1200 0 1 {name=l96 lab=vss}
T {clocked} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 1200 0 0 {name=MB5N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 1170 0 1 {name=l97 lab=b_stack3}
C {devices/lab_pin.sym} 910 1200 0 0 {name=l98 lab=b_stage2}
C {devices/lab_pin.sym} 950 1230 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 950 1200 0 1 {name=l100 lab=vss}
T {matches M4N} 900 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 1200 0 0 {name=MBRST
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 1170 0 1 {name=l101 lab=vdd_div}
C {devices/lab_pin.sym} 1250 1200 0 0 {name=l102 lab=en_buf}
C {devices/lab_pin.sym} 1290 1230 0 1 {name=l103 lab=b_qn}
C {devices/lab_pin.sym} 1290 1200 0 1 {name=l104 lab=vdd_div}
T {reset: QN high with en low; no contention while the clock is held low} 1240 1245 0 0 0.2 0.2 {}
T {output driver} 200 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=MOUTN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 1470 0 1 {name=l105 lab=out}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l106 lab=b_qn}
C {devices/lab_pin.sym} 270 1530 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 270 1500 0 1 {name=l108 lab=vss}
T {20 fF of clk_div load in about 40 ps} 220 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 1500 0 0 {name=MOUTP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 1470 0 1 {name=l109 lab=vdd_div}
C {devices/lab_pin.sym} 570 1500 0 0 {name=l110 lab=b_qn}
C {devices/lab_pin.sym} 610 1530 0 1 {name=l111 lab=out}
C {devices/lab_pin.sym} 610 1500 0 1 {name=l112 lab=vdd_div}
T {ratio 2} 560 1545 0 0 0.2 0.2 {}
