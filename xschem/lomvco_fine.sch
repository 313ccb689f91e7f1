v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_fine  MOS fine-tune capacitors} 0 -560 0 0 0.4 0.4 {}
T {inversion-mode NMOS, gate biased at vtune, so capacitance rises with vtune} 0 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -460 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 0 -430 0 0 {name=p2 lab=n}
C {devices/iopin.sym} 0 -400 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} 0 -370 0 0 {name=p4 lab=vss}
T {cmim 32u x 32u: AC coupling; 0.68 of the tank swing reaches the gate, which sets the resistor load} 0 -300 0 0 0.25 0.25 {}
T {NMOS 254u / 0.3u, 2 um fingers: 100 fF differential range or more at every corner} 0 -275 0 0 0.25 0.25 {}
T {L 0.3u: channel RC (NQS) keeps Q above 20 at 4.3 GHz, longer L loses it fast} 0 -250 0 0 0.25 0.25 {}
T {rppd 2u x 13.6u (about 1.8 kOhm): FM term of both -118.5 dBc/Hz at 1 MHz, code 4, tt} 0 -225 0 0 0.25 0.25 {}
T {gate time constant 4.4 ns (5.2 ns at ss_hot); 0.13 mS across the tank} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CP
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l1 lab=p}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l2 lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 50 0 0 {name=MP
l=0.3u
w=254u
ng=127
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 20 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 340 80 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 300 50 0 0 {name=l5 lab=gp}
C {devices/lab_pin.sym} 340 50 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 500 50 0 0 {name=RP
w=2u
l=13.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 500 20 0 1 {name=l7 lab=vtune}
C {devices/lab_pin.sym} 500 80 0 1 {name=l8 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CN
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l9 lab=n}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l10 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 50 0 0 {name=MN
l=0.3u
w=254u
ng=127
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 20 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 80 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 700 50 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} 740 50 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 900 50 0 0 {name=RN
w=2u
l=13.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 20 0 1 {name=l15 lab=vtune}
C {devices/lab_pin.sym} 900 80 0 1 {name=l16 lab=gn}
