v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=t}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=u}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=odd}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=rst}
C {opin.sym} -400 -520 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: one clk2 cycle of slack} 40 30 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=N2 nfin=2}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=t}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 720 0 0 0 {name=N3 nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=m}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=u}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 1080 0 0 0 {name=N4 nfin=2}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=m}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=odd}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1440 0 0 0 {name=N5 nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=p1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1800 0 0 0 {name=N6 nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=t}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=p1}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {pfet.sym} 0 240 0 0 {name=N7 nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=p2}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=u}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
C {pfet.sym} 360 240 0 0 {name=N8 nfin=2}
C {lab_pin.sym} 380 210 0 0 {name=l29 lab=y}
C {lab_pin.sym} 340 240 0 0 {name=l30 lab=odd}
C {lab_pin.sym} 380 270 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 380 240 0 0 {name=l32 lab=vdd}
C {capa.sym} 0 600 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=y}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=vss}
C {capa.sym} 120 600 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 570 0 0 {name=l35 lab=m}
C {lab_pin.sym} 120 630 0 0 {name=l36 lab=vss}
C {capa.sym} 240 600 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 570 0 0 {name=l37 lab=p1}
C {lab_pin.sym} 240 630 0 0 {name=l38 lab=vss}
C {capa.sym} 360 600 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 570 0 0 {name=l39 lab=p2}
C {lab_pin.sym} 360 630 0 0 {name=l40 lab=vss}
T {Johnson counter feedback, y = not(rst or t and (u or odd))} -400 -700 0 0 0.25 0.25 {}
T {Unmarked devices 2 fins, as N1} -400 -730 0 0 0.25 0.25 {}
