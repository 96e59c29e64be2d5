v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=dl_out}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=dl_out_b}
C {opin.sym} -400 -260 0 0 {name=p3 lab=replica_pre}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 nfin=6}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=dl_out_b}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ta_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {6 fins: stack of two drives q, q_b and the fall latch} 30 40 0 0 0.15 0.15 {}
C {pfet.sym} 250 0 0 0 {name=N2 nfin=6}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 270 -30 0 0 {name=l6 lab=ta_p}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 500 0 0 0 {name=N3 nfin=6}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=dl_out}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=q}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=ta_n}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 750 0 0 0 {name=N4 nfin=6}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 770 -30 0 0 {name=l14 lab=ta_n}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N5 nfin=6}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=dl_out}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 lab=q}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=tb_p}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1250 0 0 0 {name=N6 nfin=6}
C {lab_pin.sym} 1230 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1270 -30 0 0 {name=l22 lab=tb_p}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1500 0 0 0 {name=N7 nfin=6}
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=dl_out_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l26 lab=q}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=tb_n}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 1750 0 0 0 {name=N8 nfin=6}
C {lab_pin.sym} 1730 0 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1770 -30 0 0 {name=l30 lab=tb_n}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 300 0 0 {name=N9 nfin=4}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=q}
C {lab_pin.sym} 20 270 0 0 {name=l34 lab=q_b}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {4 fins: drives the NOR and the gate latch} 30 340 0 0 0.15 0.15 {}
C {nfet.sym} 250 300 0 0 {name=N10 nfin=4}
C {lab_pin.sym} 230 300 0 0 {name=l37 lab=q}
C {lab_pin.sym} 270 270 0 0 {name=l38 lab=q_b}
C {lab_pin.sym} 270 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 270 300 0 0 {name=l40 lab=vss}
C {pfet.sym} 500 300 0 0 {name=N11 nfin=8}
C {lab_pin.sym} 480 300 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 520 270 0 0 {name=l42 lab=nr_p}
C {lab_pin.sym} 520 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l44 lab=vdd}
T {8 fins: series pair drives out_buffer} 530 340 0 0 0.15 0.15 {}
C {pfet.sym} 750 300 0 0 {name=N12 nfin=8}
C {lab_pin.sym} 730 300 0 0 {name=l45 lab=q_b}
C {lab_pin.sym} 770 270 0 0 {name=l46 lab=replica_pre}
C {lab_pin.sym} 770 330 0 0 {name=l47 lab=nr_p}
C {lab_pin.sym} 770 300 0 0 {name=l48 lab=vdd}
C {nfet.sym} 1000 300 0 0 {name=N13 nfin=4}
C {lab_pin.sym} 980 300 0 0 {name=l49 lab=q_b}
C {lab_pin.sym} 1020 270 0 0 {name=l50 lab=replica_pre}
C {lab_pin.sym} 1020 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l52 lab=vss}
T {4 fins: matches the series pmos} 1030 340 0 0 0.15 0.15 {}
C {nfet.sym} 1250 300 0 0 {name=N14 nfin=4}
C {lab_pin.sym} 1230 300 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1270 270 0 0 {name=l54 lab=replica_pre}
C {lab_pin.sym} 1270 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1270 300 0 0 {name=l56 lab=vss}
C {nfet.sym} 1500 300 0 0 {name=N15 nfin=3}
C {lab_pin.sym} 1480 300 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1520 270 0 0 {name=l58 lab=lf_n1}
C {lab_pin.sym} 1520 330 0 0 {name=l59 lab=lf_n2}
C {lab_pin.sym} 1520 300 0 0 {name=l60 lab=vss}
T {3 fins: fall latch nmos on q, its stack charged to vdd - Vt as in divide by 1} 1530 340 0 0 0.15 0.15 {}
C {pfet.sym} 1750 300 0 0 {name=N16 nfin=3}
C {lab_pin.sym} 1730 300 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1770 270 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1770 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1770 300 0 0 {name=l64 lab=vdd}
T {3 fins: fall latch pmos on q, lf_p1 tied high by the ratio devices} 1780 340 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N17 nfin=2}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=q_b}
C {lab_pin.sym} 20 570 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {2 fins: gate latch nmos on q_b, gate_b and gl_n low} 30 640 0 0 0.15 0.15 {}
C {capa.sym} 0 1100 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 1070 0 0 {name=l69 lab=q}
C {lab_pin.sym} 0 1130 0 0 {name=l70 lab=vss}
C {capa.sym} 150 1100 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 150 1070 0 0 {name=l71 lab=ta_p}
C {lab_pin.sym} 150 1130 0 0 {name=l72 lab=vss}
C {capa.sym} 300 1100 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 300 1070 0 0 {name=l73 lab=ta_n}
C {lab_pin.sym} 300 1130 0 0 {name=l74 lab=vss}
C {capa.sym} 450 1100 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 450 1070 0 0 {name=l75 lab=tb_p}
C {lab_pin.sym} 450 1130 0 0 {name=l76 lab=vss}
C {capa.sym} 600 1100 0 0 {name=C5 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 1070 0 0 {name=l77 lab=tb_n}
C {lab_pin.sym} 600 1130 0 0 {name=l78 lab=vss}
C {capa.sym} 750 1100 0 0 {name=C6 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 750 1070 0 0 {name=l79 lab=q_b}
C {lab_pin.sym} 750 1130 0 0 {name=l80 lab=vss}
C {capa.sym} 900 1100 0 0 {name=C7 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 900 1070 0 0 {name=l81 lab=nr_p}
C {lab_pin.sym} 900 1130 0 0 {name=l82 lab=vss}
C {capa.sym} 1050 1100 0 0 {name=C8 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 1070 0 0 {name=l83 lab=replica_pre}
C {lab_pin.sym} 1050 1130 0 0 {name=l84 lab=vss}
C {nfet.sym} 250 600 0 0 {name=N18 nfin=3}
C {lab_pin.sym} 230 600 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 270 570 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 270 630 0 0 {name=l91 lab=lf_n1}
C {lab_pin.sym} 270 600 0 0 {name=l92 lab=vss}
T {3 fins: fall latch clock device, fall_b high in divide by 1} 280 640 0 0 0.15 0.15 {}
C {nfet.sym} 500 600 0 0 {name=N19 nfin=3}
C {lab_pin.sym} 480 600 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 520 570 0 0 {name=l94 lab=lf_n2}
C {lab_pin.sym} 520 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l96 lab=vss}
C {nfet.sym} 750 600 0 0 {name=N20 nfin=3}
C {lab_pin.sym} 730 600 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 770 570 0 0 {name=l98 lab=lf_n2}
C {lab_pin.sym} 770 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 770 600 0 0 {name=l100 lab=vss}
T {3 fins each: ratio devices, off in divide by 1} 530 640 0 0 0.15 0.15 {}
C {pfet.sym} 1000 600 0 0 {name=N21 nfin=2}
C {lab_pin.sym} 980 600 0 0 {name=l101 lab=q}
C {lab_pin.sym} 1020 570 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1020 630 0 0 {name=l103 lab=gl_p}
C {lab_pin.sym} 1020 600 0 0 {name=l104 lab=vdd}
T {2 fins: gate latch pmos on q, gate_b low with the gate open} 1030 640 0 0 0.15 0.15 {}
C {pfet.sym} 1250 600 0 0 {name=N22 nfin=2}
C {lab_pin.sym} 1230 600 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1270 570 0 0 {name=l106 lab=gl_p}
C {lab_pin.sym} 1270 630 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1270 600 0 0 {name=l108 lab=vdd}
T {2 fins: gate latch enable, off with the gate open} 1280 640 0 0 0.15 0.15 {}
C {capa.sym} 1200 1100 0 0 {name=C9 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1200 1070 0 0 {name=l109 lab=lf_n1}
C {lab_pin.sym} 1200 1130 0 0 {name=l110 lab=vss}
C {capa.sym} 1350 1100 0 0 {name=C10 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1350 1070 0 0 {name=l111 lab=lf_n2}
C {lab_pin.sym} 1350 1130 0 0 {name=l112 lab=vss}
C {capa.sym} 1500 1100 0 0 {name=C11 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1500 1070 0 0 {name=l113 lab=gl_p}
C {lab_pin.sym} 1500 1130 0 0 {name=l114 lab=vss}
T {Copy of the pdiv_core path from dl_out_b to clk_pre in divide by 1 with the gate open. Each load on q and q_b sits in the bias its original has there.} -400 1220 0 0 0.2 0.2 {}
