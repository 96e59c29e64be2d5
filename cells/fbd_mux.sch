v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=s}
C {opin.sym} -400 -540 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1p nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: select is static} 40 30 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=N1n nfin=2}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=s}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 720 0 0 0 {name=N2 nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {2 fins: both gates pass a clock edge} 760 30 0 0 0.15 0.15 {}
C {pfet.sym} 1080 0 0 0 {name=N3 nfin=2}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=s}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=a}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1440 0 0 0 {name=N4 nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1800 0 0 0 {name=N5 nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {capa.sym} 0 360 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 330 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 0 390 0 0 {name=l26 lab=vss}
C {capa.sym} 120 360 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 330 0 0 {name=l27 lab=y}
C {lab_pin.sym} 120 390 0 0 {name=l28 lab=vss}
T {Transmission-gate multiplexer, y = b when s is high, else a} -400 -700 0 0 0.25 0.25 {}
T {Unmarked devices 2 fins, as the pass gates} -400 -730 0 0 0.25 0.25 {}
