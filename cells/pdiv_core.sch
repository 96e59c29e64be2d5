v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=dl_out}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=ratio1}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ratio0}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=run}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=gate}
C {opin.sym} -400 -200 0 0 {name=p6 lab=clk_pre}
C {opin.sym} -400 -180 0 0 {name=p7 lab=dl_out_b}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 nfin=6}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=dl_out}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=dl_out_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {6 fins: drives every clocked stack} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 250 0 0 0 {name=N2 nfin=6}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=dl_out}
C {lab_pin.sym} 270 -30 0 0 {name=l6 lab=dl_out_b}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 500 0 0 0 {name=N3 nfin=2}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=ratio1}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=ratio1_b}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {2 fins: static or slow logic} 530 40 0 0 0.15 0.15 {}
C {nfet.sym} 750 0 0 0 {name=N4 nfin=2}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=ratio1}
C {lab_pin.sym} 770 -30 0 0 {name=l14 lab=ratio1_b}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N5 nfin=2}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=ratio1}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 lab=nor_mid}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {2 fins: static or slow logic} 1030 40 0 0 0.15 0.15 {}
C {pfet.sym} 1250 0 0 0 {name=N6 nfin=2}
C {lab_pin.sym} 1230 0 0 0 {name=l21 lab=ratio0}
C {lab_pin.sym} 1270 -30 0 0 {name=l22 lab=bypass}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=nor_mid}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1500 0 0 0 {name=N7 nfin=2}
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=ratio1}
C {lab_pin.sym} 1520 -30 0 0 {name=l26 lab=bypass}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 1750 0 0 0 {name=N8 nfin=2}
C {lab_pin.sym} 1730 0 0 0 {name=l29 lab=ratio0}
C {lab_pin.sym} 1770 -30 0 0 {name=l30 lab=bypass}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 500 300 0 0 {name=N11 nfin=2}
C {lab_pin.sym} 480 300 0 0 {name=l41 lab=ratio1}
C {lab_pin.sym} 520 270 0 0 {name=l42 lab=select_b}
C {lab_pin.sym} 520 330 0 0 {name=l43 lab=last_b}
C {lab_pin.sym} 520 300 0 0 {name=l44 lab=vss}
T {2 fins: static or slow logic} 530 340 0 0 0.15 0.15 {}
C {pfet.sym} 750 300 0 0 {name=N12 nfin=2}
C {lab_pin.sym} 730 300 0 0 {name=l45 lab=ratio1_b}
C {lab_pin.sym} 770 270 0 0 {name=l46 lab=select_b}
C {lab_pin.sym} 770 330 0 0 {name=l47 lab=last_b}
C {lab_pin.sym} 770 300 0 0 {name=l48 lab=vdd}
C {nfet.sym} 1000 300 0 0 {name=N13 nfin=2}
C {lab_pin.sym} 980 300 0 0 {name=l49 lab=ratio1_b}
C {lab_pin.sym} 1020 270 0 0 {name=l50 lab=select_b}
C {lab_pin.sym} 1020 330 0 0 {name=l51 lab=fall_b}
C {lab_pin.sym} 1020 300 0 0 {name=l52 lab=vss}
C {pfet.sym} 1250 300 0 0 {name=N14 nfin=2}
C {lab_pin.sym} 1230 300 0 0 {name=l53 lab=ratio1}
C {lab_pin.sym} 1270 270 0 0 {name=l54 lab=select_b}
C {lab_pin.sym} 1270 330 0 0 {name=l55 lab=fall_b}
C {lab_pin.sym} 1270 300 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1500 300 0 0 {name=N15 nfin=3}
C {lab_pin.sym} 1480 300 0 0 {name=l57 lab=dl_out_b}
C {lab_pin.sym} 1520 270 0 0 {name=l58 lab=rise_b}
C {lab_pin.sym} 1520 330 0 0 {name=l59 lab=lr_n1}
C {lab_pin.sym} 1520 300 0 0 {name=l60 lab=vss}
T {3 fins: settles inside half a 6.4 GHz period} 1530 340 0 0 0.15 0.15 {}
C {nfet.sym} 1750 300 0 0 {name=N16 nfin=3}
C {lab_pin.sym} 1730 300 0 0 {name=l61 lab=bypass}
C {lab_pin.sym} 1770 270 0 0 {name=l62 lab=lr_n2}
C {lab_pin.sym} 1770 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1770 300 0 0 {name=l64 lab=vss}
C {nfet.sym} 0 600 0 0 {name=N17 nfin=3}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=run}
C {lab_pin.sym} 20 570 0 0 {name=l66 lab=lr_n1}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=lr_n2}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {nfet.sym} 250 600 0 0 {name=N18 nfin=3}
C {lab_pin.sym} 230 600 0 0 {name=l69 lab=select_b}
C {lab_pin.sym} 270 570 0 0 {name=l70 lab=lr_n2}
C {lab_pin.sym} 270 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 270 600 0 0 {name=l72 lab=vss}
C {pfet.sym} 500 600 0 0 {name=N19 nfin=3}
C {lab_pin.sym} 480 600 0 0 {name=l73 lab=dl_out}
C {lab_pin.sym} 520 570 0 0 {name=l74 lab=rise_b}
C {lab_pin.sym} 520 630 0 0 {name=l75 lab=lr_p1}
C {lab_pin.sym} 520 600 0 0 {name=l76 lab=vdd}
C {pfet.sym} 750 600 0 0 {name=N20 nfin=3}
C {lab_pin.sym} 730 600 0 0 {name=l77 lab=bypass}
C {lab_pin.sym} 770 570 0 0 {name=l78 lab=lr_p1}
C {lab_pin.sym} 770 630 0 0 {name=l79 lab=lr_p2}
C {lab_pin.sym} 770 600 0 0 {name=l80 lab=vdd}
C {pfet.sym} 1000 600 0 0 {name=N21 nfin=3}
C {lab_pin.sym} 980 600 0 0 {name=l81 lab=run}
C {lab_pin.sym} 1020 570 0 0 {name=l82 lab=lr_p1}
C {lab_pin.sym} 1020 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1250 600 0 0 {name=N22 nfin=3}
C {lab_pin.sym} 1230 600 0 0 {name=l85 lab=select_b}
C {lab_pin.sym} 1270 570 0 0 {name=l86 lab=lr_p2}
C {lab_pin.sym} 1270 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1270 600 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1500 600 0 0 {name=N23 nfin=3}
C {lab_pin.sym} 1480 600 0 0 {name=l89 lab=dl_out}
C {lab_pin.sym} 1520 570 0 0 {name=l90 lab=fall_b}
C {lab_pin.sym} 1520 630 0 0 {name=l91 lab=lf_n1}
C {lab_pin.sym} 1520 600 0 0 {name=l92 lab=vss}
T {3 fins: settles inside half a 6.4 GHz period} 1530 640 0 0 0.15 0.15 {}
C {nfet.sym} 1750 600 0 0 {name=N24 nfin=3}
C {lab_pin.sym} 1730 600 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1770 570 0 0 {name=l94 lab=lf_n1}
C {lab_pin.sym} 1770 630 0 0 {name=l95 lab=lf_n2}
C {lab_pin.sym} 1770 600 0 0 {name=l96 lab=vss}
C {nfet.sym} 0 900 0 0 {name=N25 nfin=3}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=ratio1}
C {lab_pin.sym} 20 870 0 0 {name=l98 lab=lf_n2}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
C {nfet.sym} 250 900 0 0 {name=N26 nfin=3}
C {lab_pin.sym} 230 900 0 0 {name=l101 lab=ratio0}
C {lab_pin.sym} 270 870 0 0 {name=l102 lab=lf_n2}
C {lab_pin.sym} 270 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 270 900 0 0 {name=l104 lab=vss}
C {pfet.sym} 500 900 0 0 {name=N27 nfin=3}
C {lab_pin.sym} 480 900 0 0 {name=l105 lab=dl_out_b}
C {lab_pin.sym} 520 870 0 0 {name=l106 lab=fall_b}
C {lab_pin.sym} 520 930 0 0 {name=l107 lab=lf_p1}
C {lab_pin.sym} 520 900 0 0 {name=l108 lab=vdd}
C {pfet.sym} 750 900 0 0 {name=N28 nfin=3}
C {lab_pin.sym} 730 900 0 0 {name=l109 lab=q}
C {lab_pin.sym} 770 870 0 0 {name=l110 lab=lf_p1}
C {lab_pin.sym} 770 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 770 900 0 0 {name=l112 lab=vdd}
C {pfet.sym} 1000 900 0 0 {name=N29 nfin=3}
C {lab_pin.sym} 980 900 0 0 {name=l113 lab=ratio1}
C {lab_pin.sym} 1020 870 0 0 {name=l114 lab=lf_p1}
C {lab_pin.sym} 1020 930 0 0 {name=l115 lab=lf_p2}
C {lab_pin.sym} 1020 900 0 0 {name=l116 lab=vdd}
C {pfet.sym} 1250 900 0 0 {name=N30 nfin=3}
C {lab_pin.sym} 1230 900 0 0 {name=l117 lab=ratio0}
C {lab_pin.sym} 1270 870 0 0 {name=l118 lab=lf_p2}
C {lab_pin.sym} 1270 930 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1270 900 0 0 {name=l120 lab=vdd}
C {pfet.sym} 1500 900 0 0 {name=N31 nfin=6}
C {lab_pin.sym} 1480 900 0 0 {name=l121 lab=dl_out_b}
C {lab_pin.sym} 1520 870 0 0 {name=l122 lab=q}
C {lab_pin.sym} 1520 930 0 0 {name=l123 lab=ta_p}
C {lab_pin.sym} 1520 900 0 0 {name=l124 lab=vdd}
T {6 fins: stack of two drives q, q_b and the fall latch} 1530 940 0 0 0.15 0.15 {}
C {pfet.sym} 1750 900 0 0 {name=N32 nfin=6}
C {lab_pin.sym} 1730 900 0 0 {name=l125 lab=rise_b}
C {lab_pin.sym} 1770 870 0 0 {name=l126 lab=ta_p}
C {lab_pin.sym} 1770 930 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1770 900 0 0 {name=l128 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N33 nfin=6}
C {lab_pin.sym} -20 1200 0 0 {name=l129 lab=dl_out}
C {lab_pin.sym} 20 1170 0 0 {name=l130 lab=q}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=ta_n}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
C {nfet.sym} 250 1200 0 0 {name=N34 nfin=6}
C {lab_pin.sym} 230 1200 0 0 {name=l133 lab=rise_b}
C {lab_pin.sym} 270 1170 0 0 {name=l134 lab=ta_n}
C {lab_pin.sym} 270 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 270 1200 0 0 {name=l136 lab=vss}
C {pfet.sym} 500 1200 0 0 {name=N35 nfin=6}
C {lab_pin.sym} 480 1200 0 0 {name=l137 lab=dl_out}
C {lab_pin.sym} 520 1170 0 0 {name=l138 lab=q}
C {lab_pin.sym} 520 1230 0 0 {name=l139 lab=tb_p}
C {lab_pin.sym} 520 1200 0 0 {name=l140 lab=vdd}
C {pfet.sym} 750 1200 0 0 {name=N36 nfin=6}
C {lab_pin.sym} 730 1200 0 0 {name=l141 lab=fall_b}
C {lab_pin.sym} 770 1170 0 0 {name=l142 lab=tb_p}
C {lab_pin.sym} 770 1230 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 770 1200 0 0 {name=l144 lab=vdd}
C {nfet.sym} 1000 1200 0 0 {name=N37 nfin=6}
C {lab_pin.sym} 980 1200 0 0 {name=l145 lab=dl_out_b}
C {lab_pin.sym} 1020 1170 0 0 {name=l146 lab=q}
C {lab_pin.sym} 1020 1230 0 0 {name=l147 lab=tb_n}
C {lab_pin.sym} 1020 1200 0 0 {name=l148 lab=vss}
C {nfet.sym} 1250 1200 0 0 {name=N38 nfin=6}
C {lab_pin.sym} 1230 1200 0 0 {name=l149 lab=fall_b}
C {lab_pin.sym} 1270 1170 0 0 {name=l150 lab=tb_n}
C {lab_pin.sym} 1270 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1270 1200 0 0 {name=l152 lab=vss}
C {pfet.sym} 1500 1200 0 0 {name=N39 nfin=4}
C {lab_pin.sym} 1480 1200 0 0 {name=l153 lab=q}
C {lab_pin.sym} 1520 1170 0 0 {name=l154 lab=q_b}
C {lab_pin.sym} 1520 1230 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l156 lab=vdd}
T {4 fins: drives the NOR and the gate latch} 1530 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1750 1200 0 0 {name=N40 nfin=4}
C {lab_pin.sym} 1730 1200 0 0 {name=l157 lab=q}
C {lab_pin.sym} 1770 1170 0 0 {name=l158 lab=q_b}
C {lab_pin.sym} 1770 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1770 1200 0 0 {name=l160 lab=vss}
C {pfet.sym} 0 1500 0 0 {name=N41 nfin=8}
C {lab_pin.sym} -20 1500 0 0 {name=l161 lab=gate_b}
C {lab_pin.sym} 20 1470 0 0 {name=l162 lab=nr_p}
C {lab_pin.sym} 20 1530 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=vdd}
T {8 fins: series pair drives out_buffer} 30 1540 0 0 0.15 0.15 {}
C {pfet.sym} 250 1500 0 0 {name=N42 nfin=8}
C {lab_pin.sym} 230 1500 0 0 {name=l165 lab=q_b}
C {lab_pin.sym} 270 1470 0 0 {name=l166 lab=clk_pre}
C {lab_pin.sym} 270 1530 0 0 {name=l167 lab=nr_p}
C {lab_pin.sym} 270 1500 0 0 {name=l168 lab=vdd}
C {nfet.sym} 500 1500 0 0 {name=N43 nfin=4}
C {lab_pin.sym} 480 1500 0 0 {name=l169 lab=q_b}
C {lab_pin.sym} 520 1470 0 0 {name=l170 lab=clk_pre}
C {lab_pin.sym} 520 1530 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l172 lab=vss}
T {4 fins: matches the series pmos} 530 1540 0 0 0.15 0.15 {}
C {nfet.sym} 750 1500 0 0 {name=N44 nfin=4}
C {lab_pin.sym} 730 1500 0 0 {name=l173 lab=gate_b}
C {lab_pin.sym} 770 1470 0 0 {name=l174 lab=clk_pre}
C {lab_pin.sym} 770 1530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 770 1500 0 0 {name=l176 lab=vss}
C {pfet.sym} 1000 1500 0 0 {name=N45 nfin=2}
C {lab_pin.sym} 980 1500 0 0 {name=l177 lab=dl_out}
C {lab_pin.sym} 1020 1470 0 0 {name=l178 lab=last_m}
C {lab_pin.sym} 1020 1530 0 0 {name=l179 lab=rm_p}
C {lab_pin.sym} 1020 1500 0 0 {name=l180 lab=vdd}
T {2 fins: one latch load, half a period to settle} 1030 1540 0 0 0.15 0.15 {}
C {pfet.sym} 1250 1500 0 0 {name=N46 nfin=2}
C {lab_pin.sym} 1230 1500 0 0 {name=l181 lab=fall_b}
C {lab_pin.sym} 1270 1470 0 0 {name=l182 lab=rm_p}
C {lab_pin.sym} 1270 1530 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1270 1500 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1500 1500 0 0 {name=N47 nfin=2}
C {lab_pin.sym} 1480 1500 0 0 {name=l185 lab=dl_out_b}
C {lab_pin.sym} 1520 1470 0 0 {name=l186 lab=last_m}
C {lab_pin.sym} 1520 1530 0 0 {name=l187 lab=rm_n}
C {lab_pin.sym} 1520 1500 0 0 {name=l188 lab=vss}
C {nfet.sym} 1750 1500 0 0 {name=N48 nfin=2}
C {lab_pin.sym} 1730 1500 0 0 {name=l189 lab=fall_b}
C {lab_pin.sym} 1770 1470 0 0 {name=l190 lab=rm_n}
C {lab_pin.sym} 1770 1530 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1770 1500 0 0 {name=l192 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=N49 nfin=2}
C {lab_pin.sym} -20 1800 0 0 {name=l193 lab=dl_out_b}
C {lab_pin.sym} 20 1770 0 0 {name=l194 lab=last_b}
C {lab_pin.sym} 20 1830 0 0 {name=l195 lab=rs_p}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=vdd}
C {pfet.sym} 250 1800 0 0 {name=N50 nfin=2}
C {lab_pin.sym} 230 1800 0 0 {name=l197 lab=last_m}
C {lab_pin.sym} 270 1770 0 0 {name=l198 lab=rs_p}
C {lab_pin.sym} 270 1830 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 270 1800 0 0 {name=l200 lab=vdd}
C {nfet.sym} 500 1800 0 0 {name=N51 nfin=2}
C {lab_pin.sym} 480 1800 0 0 {name=l201 lab=dl_out}
C {lab_pin.sym} 520 1770 0 0 {name=l202 lab=last_b}
C {lab_pin.sym} 520 1830 0 0 {name=l203 lab=rs_n}
C {lab_pin.sym} 520 1800 0 0 {name=l204 lab=vss}
C {nfet.sym} 750 1800 0 0 {name=N52 nfin=2}
C {lab_pin.sym} 730 1800 0 0 {name=l205 lab=last_m}
C {lab_pin.sym} 770 1770 0 0 {name=l206 lab=rs_n}
C {lab_pin.sym} 770 1830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 770 1800 0 0 {name=l208 lab=vss}
C {pfet.sym} 1000 1800 0 0 {name=N53 nfin=2}
C {lab_pin.sym} 980 1800 0 0 {name=l209 lab=q}
C {lab_pin.sym} 1020 1770 0 0 {name=l210 lab=gate_b}
C {lab_pin.sym} 1020 1830 0 0 {name=l211 lab=gl_p}
C {lab_pin.sym} 1020 1800 0 0 {name=l212 lab=vdd}
T {2 fins: gate is slow and static} 1030 1840 0 0 0.15 0.15 {}
C {pfet.sym} 1250 1800 0 0 {name=N54 nfin=2}
C {lab_pin.sym} 1230 1800 0 0 {name=l213 lab=gate}
C {lab_pin.sym} 1270 1770 0 0 {name=l214 lab=gl_p}
C {lab_pin.sym} 1270 1830 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1270 1800 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1500 1800 0 0 {name=N55 nfin=2}
C {lab_pin.sym} 1480 1800 0 0 {name=l217 lab=q_b}
C {lab_pin.sym} 1520 1770 0 0 {name=l218 lab=gate_b}
C {lab_pin.sym} 1520 1830 0 0 {name=l219 lab=gl_n}
C {lab_pin.sym} 1520 1800 0 0 {name=l220 lab=vss}
C {nfet.sym} 1750 1800 0 0 {name=N56 nfin=2}
C {lab_pin.sym} 1730 1800 0 0 {name=l221 lab=gate}
C {lab_pin.sym} 1770 1770 0 0 {name=l222 lab=gl_n}
C {lab_pin.sym} 1770 1830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1770 1800 0 0 {name=l224 lab=vss}
C {capa.sym} 0 2300 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 2270 0 0 {name=l225 lab=dl_out_b}
C {lab_pin.sym} 0 2330 0 0 {name=l226 lab=vss}
C {capa.sym} 150 2300 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 150 2270 0 0 {name=l227 lab=ratio1_b}
C {lab_pin.sym} 150 2330 0 0 {name=l228 lab=vss}
C {capa.sym} 300 2300 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 300 2270 0 0 {name=l229 lab=nor_mid}
C {lab_pin.sym} 300 2330 0 0 {name=l230 lab=vss}
C {capa.sym} 450 2300 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 450 2270 0 0 {name=l231 lab=bypass}
C {lab_pin.sym} 450 2330 0 0 {name=l232 lab=vss}
C {capa.sym} 750 2300 0 0 {name=C6 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 750 2270 0 0 {name=l235 lab=select_b}
C {lab_pin.sym} 750 2330 0 0 {name=l236 lab=vss}
C {capa.sym} 900 2300 0 0 {name=C7 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 900 2270 0 0 {name=l237 lab=rise_b}
C {lab_pin.sym} 900 2330 0 0 {name=l238 lab=vss}
C {capa.sym} 1050 2300 0 0 {name=C8 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 2270 0 0 {name=l239 lab=lr_n1}
C {lab_pin.sym} 1050 2330 0 0 {name=l240 lab=vss}
C {capa.sym} 1200 2300 0 0 {name=C9 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1200 2270 0 0 {name=l241 lab=lr_n2}
C {lab_pin.sym} 1200 2330 0 0 {name=l242 lab=vss}
C {capa.sym} 1350 2300 0 0 {name=C10 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1350 2270 0 0 {name=l243 lab=lr_p1}
C {lab_pin.sym} 1350 2330 0 0 {name=l244 lab=vss}
C {capa.sym} 1500 2300 0 0 {name=C11 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1500 2270 0 0 {name=l245 lab=lr_p2}
C {lab_pin.sym} 1500 2330 0 0 {name=l246 lab=vss}
C {capa.sym} 1650 2300 0 0 {name=C12 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1650 2270 0 0 {name=l247 lab=fall_b}
C {lab_pin.sym} 1650 2330 0 0 {name=l248 lab=vss}
C {capa.sym} 1800 2300 0 0 {name=C13 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1800 2270 0 0 {name=l249 lab=lf_n1}
C {lab_pin.sym} 1800 2330 0 0 {name=l250 lab=vss}
C {capa.sym} 1950 2300 0 0 {name=C14 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1950 2270 0 0 {name=l251 lab=lf_n2}
C {lab_pin.sym} 1950 2330 0 0 {name=l252 lab=vss}
C {capa.sym} 2100 2300 0 0 {name=C15 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2100 2270 0 0 {name=l253 lab=lf_p1}
C {lab_pin.sym} 2100 2330 0 0 {name=l254 lab=vss}
C {capa.sym} 2250 2300 0 0 {name=C16 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2250 2270 0 0 {name=l255 lab=lf_p2}
C {lab_pin.sym} 2250 2330 0 0 {name=l256 lab=vss}
C {capa.sym} 2400 2300 0 0 {name=C17 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2400 2270 0 0 {name=l257 lab=q}
C {lab_pin.sym} 2400 2330 0 0 {name=l258 lab=vss}
C {capa.sym} 2550 2300 0 0 {name=C18 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2550 2270 0 0 {name=l259 lab=ta_p}
C {lab_pin.sym} 2550 2330 0 0 {name=l260 lab=vss}
C {capa.sym} 2700 2300 0 0 {name=C19 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2700 2270 0 0 {name=l261 lab=ta_n}
C {lab_pin.sym} 2700 2330 0 0 {name=l262 lab=vss}
C {capa.sym} 2850 2300 0 0 {name=C20 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2850 2270 0 0 {name=l263 lab=tb_p}
C {lab_pin.sym} 2850 2330 0 0 {name=l264 lab=vss}
C {capa.sym} 3000 2300 0 0 {name=C21 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3000 2270 0 0 {name=l265 lab=tb_n}
C {lab_pin.sym} 3000 2330 0 0 {name=l266 lab=vss}
C {capa.sym} 3150 2300 0 0 {name=C22 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3150 2270 0 0 {name=l267 lab=q_b}
C {lab_pin.sym} 3150 2330 0 0 {name=l268 lab=vss}
C {capa.sym} 3300 2300 0 0 {name=C23 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3300 2270 0 0 {name=l269 lab=nr_p}
C {lab_pin.sym} 3300 2330 0 0 {name=l270 lab=vss}
C {capa.sym} 3450 2300 0 0 {name=C24 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3450 2270 0 0 {name=l271 lab=clk_pre}
C {lab_pin.sym} 3450 2330 0 0 {name=l272 lab=vss}
C {capa.sym} 3600 2300 0 0 {name=C25 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3600 2270 0 0 {name=l273 lab=last_m}
C {lab_pin.sym} 3600 2330 0 0 {name=l274 lab=vss}
C {capa.sym} 3750 2300 0 0 {name=C26 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3750 2270 0 0 {name=l275 lab=rm_p}
C {lab_pin.sym} 3750 2330 0 0 {name=l276 lab=vss}
C {capa.sym} 3900 2300 0 0 {name=C27 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3900 2270 0 0 {name=l277 lab=rm_n}
C {lab_pin.sym} 3900 2330 0 0 {name=l278 lab=vss}
C {capa.sym} 4050 2300 0 0 {name=C28 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4050 2270 0 0 {name=l279 lab=last_b}
C {lab_pin.sym} 4050 2330 0 0 {name=l280 lab=vss}
C {capa.sym} 4200 2300 0 0 {name=C29 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4200 2270 0 0 {name=l281 lab=rs_p}
C {lab_pin.sym} 4200 2330 0 0 {name=l282 lab=vss}
C {capa.sym} 4350 2300 0 0 {name=C30 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4350 2270 0 0 {name=l283 lab=rs_n}
C {lab_pin.sym} 4350 2330 0 0 {name=l284 lab=vss}
C {capa.sym} 4500 2300 0 0 {name=C31 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4500 2270 0 0 {name=l285 lab=gate_b}
C {lab_pin.sym} 4500 2330 0 0 {name=l286 lab=vss}
C {capa.sym} 4650 2300 0 0 {name=C32 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4650 2270 0 0 {name=l287 lab=gl_p}
C {lab_pin.sym} 4650 2330 0 0 {name=l288 lab=vss}
C {capa.sym} 4800 2300 0 0 {name=C33 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4800 2270 0 0 {name=l289 lab=gl_n}
C {lab_pin.sym} 4800 2330 0 0 {name=l290 lab=vss}
T {q = dl_out ? rise : fall. Both latch nodes are steady while selected, so q has one path from dl_out_b in every ratio.} -400 2420 0 0 0.2 0.2 {}
T {Divide by 1 loads rise = 1, fall = 0. Divide by 2 loads rise = not q, divide by 4 loads rise = not last (q one rising edge older).} -400 2460 0 0 0.2 0.2 {}
T {Both are read from fall_b, which holds q through the low phase, so the ratio does not change the load on q or q_b.} -400 2500 0 0 0.2 0.2 {}
T {run low loads rise = 0 in every ratio, so q and, one edge later, last stay low. The first rising edge after run rises sets q.} -400 2540 0 0 0.2 0.2 {}
