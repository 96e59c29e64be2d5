v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ck}
C {opin.sym} -400 -580 0 0 {name=p2 lab=clk2}
C {opin.sym} -400 -560 0 0 {name=p3 lab=clk2b}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: stage 1 pull-up, two in series} 40 30 0 0 0.15 0.15 {}
C {pfet.sym} 360 0 0 0 {name=N2 nfin=2}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 720 0 0 0 {name=N3 nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 1080 0 0 0 {name=N4 nfin=2}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {2 fins: precharge of b in half a 156 ps cycle} 1120 30 0 0 0.15 0.15 {}
C {nfet.sym} 1440 0 0 0 {name=N5 nfin=3}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {3 fins: b falls before qb can glitch} 1480 30 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N6 nfin=3}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 240 0 0 {name=N7 nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=qb}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
C {nfet.sym} 360 240 0 0 {name=N8 nfin=2}
C {lab_pin.sym} 380 210 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 340 240 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 380 270 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 380 240 0 0 {name=l32 lab=vss}
T {2 fins: output stage lighter than stage 2} 400 270 0 0 0.15 0.15 {}
C {nfet.sym} 720 240 0 0 {name=N9 nfin=2}
C {lab_pin.sym} 740 210 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 700 240 0 0 {name=l34 lab=b}
C {lab_pin.sym} 740 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l36 lab=vss}
C {pfet.sym} 1080 240 0 0 {name=N10p nfin=6}
C {lab_pin.sym} 1100 210 0 0 {name=l37 lab=clk2}
C {lab_pin.sym} 1060 240 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 1100 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 240 0 0 {name=l40 lab=vdd}
T {6 fins: clocks five flops, about 40 fins of gate} 1120 270 0 0 0.15 0.15 {}
C {nfet.sym} 1440 240 0 0 {name=N10n nfin=6}
C {lab_pin.sym} 1460 210 0 0 {name=l41 lab=clk2}
C {lab_pin.sym} 1420 240 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1460 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l44 lab=vss}
C {pfet.sym} 1800 240 0 0 {name=N11p nfin=4}
C {lab_pin.sym} 1820 210 0 0 {name=l45 lab=clk2b}
C {lab_pin.sym} 1780 240 0 0 {name=l46 lab=clk2}
C {lab_pin.sym} 1820 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 240 0 0 {name=l48 lab=vdd}
T {4 fins: clocks two flops, about 18 fins of gate} 1840 270 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=N11n nfin=4}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=clk2b}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=clk2}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
C {capa.sym} 0 840 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 810 0 0 {name=l53 lab=x1}
C {lab_pin.sym} 0 870 0 0 {name=l54 lab=vss}
C {capa.sym} 120 840 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 810 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 120 870 0 0 {name=l56 lab=vss}
C {capa.sym} 240 840 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 810 0 0 {name=l57 lab=a}
C {lab_pin.sym} 240 870 0 0 {name=l58 lab=vss}
C {capa.sym} 360 840 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 810 0 0 {name=l59 lab=b}
C {lab_pin.sym} 360 870 0 0 {name=l60 lab=vss}
C {capa.sym} 480 840 0 0 {name=C5 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 810 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 480 870 0 0 {name=l62 lab=vss}
C {capa.sym} 600 840 0 0 {name=C6 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 810 0 0 {name=l63 lab=x3}
C {lab_pin.sym} 600 870 0 0 {name=l64 lab=vss}
C {capa.sym} 720 840 0 0 {name=C7 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 810 0 0 {name=l65 lab=clk2}
C {lab_pin.sym} 720 870 0 0 {name=l66 lab=vss}
C {capa.sym} 840 840 0 0 {name=C8 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 840 810 0 0 {name=l67 lab=clk2b}
C {lab_pin.sym} 840 870 0 0 {name=l68 lab=vss}
T {TSPC divide-by-two on the rising edge of ck} -400 -700 0 0 0.25 0.25 {}
T {Unmarked devices 2 fins: toggles at 6.4 GHz with margin} -400 -730 0 0 0.25 0.25 {}
