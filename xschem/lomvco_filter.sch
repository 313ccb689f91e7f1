v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lomvco_filter  center tap decoupling} 0 -560 0 0 0.4 0.4 {}
T {4 x 36.5 um square cmim, 2.0 pF each: 8 pF on ct} 0 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=ct}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 lab=ct}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=C2
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l3 lab=ct}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 -200 0 0 {name=C3
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l5 lab=ct}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 -200 0 0 {name=C4
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l7 lab=ct}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l8 lab=vss}
