v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref_pd}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=fb_pd}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=dl_out_b}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=restart}
C {opin.sym} -400 -220 0 0 {name=p5 lab=run}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nrefp nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ref_pd}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ref_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: ref_pd and fb_pd see the same load} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 250 0 0 0 {name=Nrefn nfin=2}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=ref_pd}
C {lab_pin.sym} 270 -30 0 0 {name=l6 lab=ref_n}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {2 fins: ref_pd and fb_pd see the same load} 280 40 0 0 0.15 0.15 {}
C {pfet.sym} 500 0 0 0 {name=Nfbp nfin=2}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=fb_pd}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=fb_n}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {2 fins: ref_pd and fb_pd see the same load} 530 40 0 0 0.15 0.15 {}
C {nfet.sym} 750 0 0 0 {name=Nfbn nfin=2}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=fb_pd}
C {lab_pin.sym} 770 -30 0 0 {name=l14 lab=fb_n}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {2 fins: ref_pd and fb_pd see the same load} 780 40 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=Nfbckp nfin=4}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=fb_n}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 lab=fb_ck}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {4 fins: clocks three flops} 1030 40 0 0 0.15 0.15 {}
C {nfet.sym} 1250 0 0 0 {name=Nfbckn nfin=4}
C {lab_pin.sym} 1230 0 0 0 {name=l21 lab=fb_n}
C {lab_pin.sym} 1270 -30 0 0 {name=l22 lab=fb_ck}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
T {4 fins: clocks three flops} 1280 40 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=Ndlck1p nfin=1}
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=dl_out_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l26 lab=dl_ck1}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vdd}
T {1 fin: light load on dl_out_b, shared with the replica} 1530 40 0 0 0.15 0.15 {}
C {nfet.sym} 1750 0 0 0 {name=Ndlck1n nfin=1}
C {lab_pin.sym} 1730 0 0 0 {name=l29 lab=dl_out_b}
C {lab_pin.sym} 1770 -30 0 0 {name=l30 lab=dl_ck1}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=vss}
T {1 fin: light load on dl_out_b, shared with the replica} 1780 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 300 0 0 {name=Ndlck2p nfin=2}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=dl_ck1}
C {lab_pin.sym} 20 270 0 0 {name=l34 lab=dl_ck2}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {2 fins: inverted clock of two flops} 30 340 0 0 0.15 0.15 {}
C {nfet.sym} 250 300 0 0 {name=Ndlck2n nfin=2}
C {lab_pin.sym} 230 300 0 0 {name=l37 lab=dl_ck1}
C {lab_pin.sym} 270 270 0 0 {name=l38 lab=dl_ck2}
C {lab_pin.sym} 270 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 270 300 0 0 {name=l40 lab=vss}
T {2 fins: inverted clock of two flops} 280 340 0 0 0.15 0.15 {}
C {pfet.sym} 500 300 0 0 {name=Ndlck3p nfin=2}
C {lab_pin.sym} 480 300 0 0 {name=l41 lab=dl_ck2}
C {lab_pin.sym} 520 270 0 0 {name=l42 lab=dl_ck}
C {lab_pin.sym} 520 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l44 lab=vdd}
T {2 fins: clock of two flops} 530 340 0 0 0.15 0.15 {}
C {nfet.sym} 750 300 0 0 {name=Ndlck3n nfin=2}
C {lab_pin.sym} 730 300 0 0 {name=l45 lab=dl_ck2}
C {lab_pin.sym} 770 270 0 0 {name=l46 lab=dl_ck}
C {lab_pin.sym} 770 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 770 300 0 0 {name=l48 lab=vss}
T {2 fins: clock of two flops} 780 340 0 0 0.15 0.15 {}
C {pfet.sym} 1000 300 0 0 {name=Nsample1 nfin=2}
C {lab_pin.sym} 980 300 0 0 {name=l49 lab=ref_n}
C {lab_pin.sym} 1020 270 0 0 {name=l50 lab=sample_pmid}
C {lab_pin.sym} 1020 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l52 lab=vdd}
T {2 fins: data input, settles in half a period} 1030 340 0 0 0.15 0.15 {}
C {pfet.sym} 1250 300 0 0 {name=Nsample2 nfin=2}
C {lab_pin.sym} 1230 300 0 0 {name=l53 lab=fb_n}
C {lab_pin.sym} 1270 270 0 0 {name=l54 lab=sample_stage1}
C {lab_pin.sym} 1270 330 0 0 {name=l55 lab=sample_pmid}
C {lab_pin.sym} 1270 300 0 0 {name=l56 lab=vdd}
T {2 fins: in series with the data pmos} 1280 340 0 0 0.15 0.15 {}
C {nfet.sym} 1500 300 0 0 {name=Nsample3 nfin=2}
C {lab_pin.sym} 1480 300 0 0 {name=l57 lab=ref_n}
C {lab_pin.sym} 1520 270 0 0 {name=l58 lab=sample_stage1}
C {lab_pin.sym} 1520 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l60 lab=vss}
T {2 fins: data input, settles in half a period} 1530 340 0 0 0.15 0.15 {}
C {pfet.sym} 1750 300 0 0 {name=Nsample4 nfin=2}
C {lab_pin.sym} 1730 300 0 0 {name=l61 lab=fb_n}
C {lab_pin.sym} 1770 270 0 0 {name=l62 lab=sample_stage2}
C {lab_pin.sym} 1770 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1770 300 0 0 {name=l64 lab=vdd}
T {2 fins: precharge in half a period} 1780 340 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Nsample5 nfin=3}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=sample_stage1}
C {lab_pin.sym} 20 570 0 0 {name=l66 lab=sample_stage2}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=sample_nmid}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {3 fins: stack of two, fast evaluate} 30 640 0 0 0.15 0.15 {}
C {nfet.sym} 250 600 0 0 {name=Nsample6 nfin=3}
C {lab_pin.sym} 230 600 0 0 {name=l69 lab=fb_n}
C {lab_pin.sym} 270 570 0 0 {name=l70 lab=sample_nmid}
C {lab_pin.sym} 270 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 270 600 0 0 {name=l72 lab=vss}
T {3 fins: stack of two, fast evaluate} 280 640 0 0 0.15 0.15 {}
C {pfet.sym} 500 600 0 0 {name=Nsample7 nfin=2}
C {lab_pin.sym} 480 600 0 0 {name=l73 lab=sample_stage2}
C {lab_pin.sym} 520 570 0 0 {name=l74 lab=seen}
C {lab_pin.sym} 520 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l76 lab=vdd}
T {2 fins: drives one flop input} 530 640 0 0 0.15 0.15 {}
C {nfet.sym} 750 600 0 0 {name=Nsample8 nfin=2}
C {lab_pin.sym} 730 600 0 0 {name=l77 lab=fb_n}
C {lab_pin.sym} 770 570 0 0 {name=l78 lab=seen}
C {lab_pin.sym} 770 630 0 0 {name=l79 lab=sample_omid}
C {lab_pin.sym} 770 600 0 0 {name=l80 lab=vss}
T {2 fins: drives one flop input} 780 640 0 0 0.15 0.15 {}
C {nfet.sym} 1000 600 0 0 {name=Nsample9 nfin=2}
C {lab_pin.sym} 980 600 0 0 {name=l81 lab=sample_stage2}
C {lab_pin.sym} 1020 570 0 0 {name=l82 lab=sample_omid}
C {lab_pin.sym} 1020 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=vss}
T {2 fins: drives one flop input} 1030 640 0 0 0.15 0.15 {}
C {pfet.sym} 1250 600 0 0 {name=Ndelay11 nfin=2}
C {lab_pin.sym} 1230 600 0 0 {name=l85 lab=seen}
C {lab_pin.sym} 1270 570 0 0 {name=l86 lab=delay1_pmid}
C {lab_pin.sym} 1270 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1270 600 0 0 {name=l88 lab=vdd}
T {2 fins: data input, settles in half a period} 1280 640 0 0 0.15 0.15 {}
C {pfet.sym} 1500 600 0 0 {name=Ndelay12 nfin=2}
C {lab_pin.sym} 1480 600 0 0 {name=l89 lab=fb_ck}
C {lab_pin.sym} 1520 570 0 0 {name=l90 lab=delay1_stage1}
C {lab_pin.sym} 1520 630 0 0 {name=l91 lab=delay1_pmid}
C {lab_pin.sym} 1520 600 0 0 {name=l92 lab=vdd}
T {2 fins: in series with the data pmos} 1530 640 0 0 0.15 0.15 {}
C {nfet.sym} 1750 600 0 0 {name=Ndelay13 nfin=2}
C {lab_pin.sym} 1730 600 0 0 {name=l93 lab=seen}
C {lab_pin.sym} 1770 570 0 0 {name=l94 lab=delay1_stage1}
C {lab_pin.sym} 1770 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1770 600 0 0 {name=l96 lab=vss}
T {2 fins: data input, settles in half a period} 1780 640 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=Ndelay14 nfin=2}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=fb_ck}
C {lab_pin.sym} 20 870 0 0 {name=l98 lab=delay1_stage2}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vdd}
T {2 fins: precharge in half a period} 30 940 0 0 0.15 0.15 {}
C {nfet.sym} 250 900 0 0 {name=Ndelay15 nfin=3}
C {lab_pin.sym} 230 900 0 0 {name=l101 lab=delay1_stage1}
C {lab_pin.sym} 270 870 0 0 {name=l102 lab=delay1_stage2}
C {lab_pin.sym} 270 930 0 0 {name=l103 lab=delay1_nmid}
C {lab_pin.sym} 270 900 0 0 {name=l104 lab=vss}
T {3 fins: stack of two, fast evaluate} 280 940 0 0 0.15 0.15 {}
C {nfet.sym} 500 900 0 0 {name=Ndelay16 nfin=3}
C {lab_pin.sym} 480 900 0 0 {name=l105 lab=fb_ck}
C {lab_pin.sym} 520 870 0 0 {name=l106 lab=delay1_nmid}
C {lab_pin.sym} 520 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=l108 lab=vss}
T {3 fins: stack of two, fast evaluate} 530 940 0 0 0.15 0.15 {}
C {pfet.sym} 750 900 0 0 {name=Ndelay17 nfin=2}
C {lab_pin.sym} 730 900 0 0 {name=l109 lab=delay1_stage2}
C {lab_pin.sym} 770 870 0 0 {name=l110 lab=seen1_b}
C {lab_pin.sym} 770 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 770 900 0 0 {name=l112 lab=vdd}
T {2 fins: drives one flop input} 780 940 0 0 0.15 0.15 {}
C {nfet.sym} 1000 900 0 0 {name=Ndelay18 nfin=2}
C {lab_pin.sym} 980 900 0 0 {name=l113 lab=fb_ck}
C {lab_pin.sym} 1020 870 0 0 {name=l114 lab=seen1_b}
C {lab_pin.sym} 1020 930 0 0 {name=l115 lab=delay1_omid}
C {lab_pin.sym} 1020 900 0 0 {name=l116 lab=vss}
T {2 fins: drives one flop input} 1030 940 0 0 0.15 0.15 {}
C {nfet.sym} 1250 900 0 0 {name=Ndelay19 nfin=2}
C {lab_pin.sym} 1230 900 0 0 {name=l117 lab=delay1_stage2}
C {lab_pin.sym} 1270 870 0 0 {name=l118 lab=delay1_omid}
C {lab_pin.sym} 1270 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1270 900 0 0 {name=l120 lab=vss}
T {2 fins: drives one flop input} 1280 940 0 0 0.15 0.15 {}
C {pfet.sym} 1500 900 0 0 {name=Ndelay21 nfin=2}
C {lab_pin.sym} 1480 900 0 0 {name=l121 lab=seen1_b}
C {lab_pin.sym} 1520 870 0 0 {name=l122 lab=delay2_pmid}
C {lab_pin.sym} 1520 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1520 900 0 0 {name=l124 lab=vdd}
T {2 fins: data input, settles in half a period} 1530 940 0 0 0.15 0.15 {}
C {pfet.sym} 1750 900 0 0 {name=Ndelay22 nfin=2}
C {lab_pin.sym} 1730 900 0 0 {name=l125 lab=fb_ck}
C {lab_pin.sym} 1770 870 0 0 {name=l126 lab=delay2_stage1}
C {lab_pin.sym} 1770 930 0 0 {name=l127 lab=delay2_pmid}
C {lab_pin.sym} 1770 900 0 0 {name=l128 lab=vdd}
T {2 fins: in series with the data pmos} 1780 940 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=Ndelay23 nfin=2}
C {lab_pin.sym} -20 1200 0 0 {name=l129 lab=seen1_b}
C {lab_pin.sym} 20 1170 0 0 {name=l130 lab=delay2_stage1}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
T {2 fins: data input, settles in half a period} 30 1240 0 0 0.15 0.15 {}
C {pfet.sym} 250 1200 0 0 {name=Ndelay24 nfin=2}
C {lab_pin.sym} 230 1200 0 0 {name=l133 lab=fb_ck}
C {lab_pin.sym} 270 1170 0 0 {name=l134 lab=delay2_stage2}
C {lab_pin.sym} 270 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 270 1200 0 0 {name=l136 lab=vdd}
T {2 fins: precharge in half a period} 280 1240 0 0 0.15 0.15 {}
C {nfet.sym} 500 1200 0 0 {name=Ndelay25 nfin=3}
C {lab_pin.sym} 480 1200 0 0 {name=l137 lab=delay2_stage1}
C {lab_pin.sym} 520 1170 0 0 {name=l138 lab=delay2_stage2}
C {lab_pin.sym} 520 1230 0 0 {name=l139 lab=delay2_nmid}
C {lab_pin.sym} 520 1200 0 0 {name=l140 lab=vss}
T {3 fins: stack of two, fast evaluate} 530 1240 0 0 0.15 0.15 {}
C {nfet.sym} 750 1200 0 0 {name=Ndelay26 nfin=3}
C {lab_pin.sym} 730 1200 0 0 {name=l141 lab=fb_ck}
C {lab_pin.sym} 770 1170 0 0 {name=l142 lab=delay2_nmid}
C {lab_pin.sym} 770 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 770 1200 0 0 {name=l144 lab=vss}
T {3 fins: stack of two, fast evaluate} 780 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1000 1200 0 0 {name=Ndelay27 nfin=2}
C {lab_pin.sym} 980 1200 0 0 {name=l145 lab=delay2_stage2}
C {lab_pin.sym} 1020 1170 0 0 {name=l146 lab=seen2}
C {lab_pin.sym} 1020 1230 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l148 lab=vdd}
T {2 fins: drives a flop and the start gate} 1030 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1250 1200 0 0 {name=Ndelay28 nfin=2}
C {lab_pin.sym} 1230 1200 0 0 {name=l149 lab=fb_ck}
C {lab_pin.sym} 1270 1170 0 0 {name=l150 lab=seen2}
C {lab_pin.sym} 1270 1230 0 0 {name=l151 lab=delay2_omid}
C {lab_pin.sym} 1270 1200 0 0 {name=l152 lab=vss}
T {2 fins: drives a flop and the start gate} 1280 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1200 0 0 {name=Ndelay29 nfin=2}
C {lab_pin.sym} 1480 1200 0 0 {name=l153 lab=delay2_stage2}
C {lab_pin.sym} 1520 1170 0 0 {name=l154 lab=delay2_omid}
C {lab_pin.sym} 1520 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l156 lab=vss}
T {2 fins: drives a flop and the start gate} 1530 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1750 1200 0 0 {name=Ndelay31 nfin=2}
C {lab_pin.sym} 1730 1200 0 0 {name=l157 lab=seen2}
C {lab_pin.sym} 1770 1170 0 0 {name=l158 lab=delay3_pmid}
C {lab_pin.sym} 1770 1230 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1770 1200 0 0 {name=l160 lab=vdd}
T {2 fins: data input, settles in half a period} 1780 1240 0 0 0.15 0.15 {}
C {pfet.sym} 0 1500 0 0 {name=Ndelay32 nfin=2}
C {lab_pin.sym} -20 1500 0 0 {name=l161 lab=fb_ck}
C {lab_pin.sym} 20 1470 0 0 {name=l162 lab=delay3_stage1}
C {lab_pin.sym} 20 1530 0 0 {name=l163 lab=delay3_pmid}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=vdd}
T {2 fins: in series with the data pmos} 30 1540 0 0 0.15 0.15 {}
C {nfet.sym} 250 1500 0 0 {name=Ndelay33 nfin=2}
C {lab_pin.sym} 230 1500 0 0 {name=l165 lab=seen2}
C {lab_pin.sym} 270 1470 0 0 {name=l166 lab=delay3_stage1}
C {lab_pin.sym} 270 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 270 1500 0 0 {name=l168 lab=vss}
T {2 fins: data input, settles in half a period} 280 1540 0 0 0.15 0.15 {}
C {pfet.sym} 500 1500 0 0 {name=Ndelay34 nfin=2}
C {lab_pin.sym} 480 1500 0 0 {name=l169 lab=fb_ck}
C {lab_pin.sym} 520 1470 0 0 {name=l170 lab=delay3_stage2}
C {lab_pin.sym} 520 1530 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 520 1500 0 0 {name=l172 lab=vdd}
T {2 fins: precharge in half a period} 530 1540 0 0 0.15 0.15 {}
C {nfet.sym} 750 1500 0 0 {name=Ndelay35 nfin=3}
C {lab_pin.sym} 730 1500 0 0 {name=l173 lab=delay3_stage1}
C {lab_pin.sym} 770 1470 0 0 {name=l174 lab=delay3_stage2}
C {lab_pin.sym} 770 1530 0 0 {name=l175 lab=delay3_nmid}
C {lab_pin.sym} 770 1500 0 0 {name=l176 lab=vss}
T {3 fins: stack of two, fast evaluate} 780 1540 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1500 0 0 {name=Ndelay36 nfin=3}
C {lab_pin.sym} 980 1500 0 0 {name=l177 lab=fb_ck}
C {lab_pin.sym} 1020 1470 0 0 {name=l178 lab=delay3_nmid}
C {lab_pin.sym} 1020 1530 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l180 lab=vss}
T {3 fins: stack of two, fast evaluate} 1030 1540 0 0 0.15 0.15 {}
C {pfet.sym} 1250 1500 0 0 {name=Ndelay37 nfin=2}
C {lab_pin.sym} 1230 1500 0 0 {name=l181 lab=delay3_stage2}
C {lab_pin.sym} 1270 1470 0 0 {name=l182 lab=seen3_b}
C {lab_pin.sym} 1270 1530 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1270 1500 0 0 {name=l184 lab=vdd}
T {2 fins: drives the start gate} 1280 1540 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1500 0 0 {name=Ndelay38 nfin=2}
C {lab_pin.sym} 1480 1500 0 0 {name=l185 lab=fb_ck}
C {lab_pin.sym} 1520 1470 0 0 {name=l186 lab=seen3_b}
C {lab_pin.sym} 1520 1530 0 0 {name=l187 lab=delay3_omid}
C {lab_pin.sym} 1520 1500 0 0 {name=l188 lab=vss}
T {2 fins: drives the start gate} 1530 1540 0 0 0.15 0.15 {}
C {nfet.sym} 1750 1500 0 0 {name=Ndelay39 nfin=2}
C {lab_pin.sym} 1730 1500 0 0 {name=l189 lab=delay3_stage2}
C {lab_pin.sym} 1770 1470 0 0 {name=l190 lab=delay3_omid}
C {lab_pin.sym} 1770 1530 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1770 1500 0 0 {name=l192 lab=vss}
T {2 fins: drives the start gate} 1780 1540 0 0 0.15 0.15 {}
C {pfet.sym} 0 1800 0 0 {name=Ntakep1 nfin=2}
C {lab_pin.sym} -20 1800 0 0 {name=l193 lab=seen2}
C {lab_pin.sym} 20 1770 0 0 {name=l194 lab=take_b}
C {lab_pin.sym} 20 1830 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=vdd}
T {2 fins: one DCO period to settle} 30 1840 0 0 0.15 0.15 {}
C {pfet.sym} 250 1800 0 0 {name=Ntakep2 nfin=2}
C {lab_pin.sym} 230 1800 0 0 {name=l197 lab=seen3_b}
C {lab_pin.sym} 270 1770 0 0 {name=l198 lab=take_b}
C {lab_pin.sym} 270 1830 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 270 1800 0 0 {name=l200 lab=vdd}
T {2 fins: one DCO period to settle} 280 1840 0 0 0.15 0.15 {}
C {pfet.sym} 500 1800 0 0 {name=Ntakep3 nfin=2}
C {lab_pin.sym} 480 1800 0 0 {name=l201 lab=restart}
C {lab_pin.sym} 520 1770 0 0 {name=l202 lab=take_b}
C {lab_pin.sym} 520 1830 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 520 1800 0 0 {name=l204 lab=vdd}
T {2 fins: one DCO period to settle} 530 1840 0 0 0.15 0.15 {}
C {nfet.sym} 750 1800 0 0 {name=Ntaken1 nfin=3}
C {lab_pin.sym} 730 1800 0 0 {name=l205 lab=seen2}
C {lab_pin.sym} 770 1770 0 0 {name=l206 lab=take_b}
C {lab_pin.sym} 770 1830 0 0 {name=l207 lab=take_mid1}
C {lab_pin.sym} 770 1800 0 0 {name=l208 lab=vss}
T {3 fins: stack of three} 780 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1800 0 0 {name=Ntaken2 nfin=3}
C {lab_pin.sym} 980 1800 0 0 {name=l209 lab=seen3_b}
C {lab_pin.sym} 1020 1770 0 0 {name=l210 lab=take_mid1}
C {lab_pin.sym} 1020 1830 0 0 {name=l211 lab=take_mid2}
C {lab_pin.sym} 1020 1800 0 0 {name=l212 lab=vss}
T {3 fins: stack of three} 1030 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1250 1800 0 0 {name=Ntaken3 nfin=3}
C {lab_pin.sym} 1230 1800 0 0 {name=l213 lab=restart}
C {lab_pin.sym} 1270 1770 0 0 {name=l214 lab=take_mid2}
C {lab_pin.sym} 1270 1830 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1270 1800 0 0 {name=l216 lab=vss}
T {3 fins: stack of three} 1280 1840 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1800 0 0 {name=Ntakep nfin=2}
C {lab_pin.sym} 1480 1800 0 0 {name=l217 lab=take_b}
C {lab_pin.sym} 1520 1770 0 0 {name=l218 lab=take}
C {lab_pin.sym} 1520 1830 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l220 lab=vdd}
T {2 fins: drives two gates} 1530 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1750 1800 0 0 {name=Ntaken nfin=2}
C {lab_pin.sym} 1730 1800 0 0 {name=l221 lab=take_b}
C {lab_pin.sym} 1770 1770 0 0 {name=l222 lab=take}
C {lab_pin.sym} 1770 1830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1770 1800 0 0 {name=l224 lab=vss}
T {2 fins: drives two gates} 1780 1840 0 0 0.15 0.15 {}
C {nfet.sym} 0 2100 0 0 {name=Narmn1 nfin=2}
C {lab_pin.sym} -20 2100 0 0 {name=l225 lab=take}
C {lab_pin.sym} 20 2070 0 0 {name=l226 lab=arm_b}
C {lab_pin.sym} 20 2130 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l228 lab=vss}
T {2 fins: one DCO period to settle} 30 2140 0 0 0.15 0.15 {}
C {nfet.sym} 250 2100 0 0 {name=Narmn2 nfin=2}
C {lab_pin.sym} 230 2100 0 0 {name=l229 lab=restart}
C {lab_pin.sym} 270 2070 0 0 {name=l230 lab=arm_b}
C {lab_pin.sym} 270 2130 0 0 {name=l231 lab=arm_gate_n}
C {lab_pin.sym} 270 2100 0 0 {name=l232 lab=vss}
T {2 fins: one DCO period to settle} 280 2140 0 0 0.15 0.15 {}
C {nfet.sym} 500 2100 0 0 {name=Narmn3 nfin=2}
C {lab_pin.sym} 480 2100 0 0 {name=l233 lab=armed}
C {lab_pin.sym} 520 2070 0 0 {name=l234 lab=arm_gate_n}
C {lab_pin.sym} 520 2130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 520 2100 0 0 {name=l236 lab=vss}
T {2 fins: one DCO period to settle} 530 2140 0 0 0.15 0.15 {}
C {pfet.sym} 750 2100 0 0 {name=Narmp1 nfin=2}
C {lab_pin.sym} 730 2100 0 0 {name=l237 lab=take}
C {lab_pin.sym} 770 2070 0 0 {name=l238 lab=arm_b}
C {lab_pin.sym} 770 2130 0 0 {name=l239 lab=arm_gate_p}
C {lab_pin.sym} 770 2100 0 0 {name=l240 lab=vdd}
T {2 fins: one DCO period to settle} 780 2140 0 0 0.15 0.15 {}
C {pfet.sym} 1000 2100 0 0 {name=Narmp2 nfin=2}
C {lab_pin.sym} 980 2100 0 0 {name=l241 lab=restart}
C {lab_pin.sym} 1020 2070 0 0 {name=l242 lab=arm_gate_p}
C {lab_pin.sym} 1020 2130 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1020 2100 0 0 {name=l244 lab=vdd}
T {2 fins: one DCO period to settle} 1030 2140 0 0 0.15 0.15 {}
C {pfet.sym} 1250 2100 0 0 {name=Narmp3 nfin=2}
C {lab_pin.sym} 1230 2100 0 0 {name=l245 lab=armed}
C {lab_pin.sym} 1270 2070 0 0 {name=l246 lab=arm_gate_p}
C {lab_pin.sym} 1270 2130 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1270 2100 0 0 {name=l248 lab=vdd}
T {2 fins: one DCO period to settle} 1280 2140 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2100 0 0 {name=Nstartn1 nfin=2}
C {lab_pin.sym} 1480 2100 0 0 {name=l249 lab=take}
C {lab_pin.sym} 1520 2070 0 0 {name=l250 lab=start_b}
C {lab_pin.sym} 1520 2130 0 0 {name=l251 lab=start_gate_n1}
C {lab_pin.sym} 1520 2100 0 0 {name=l252 lab=vss}
T {2 fins: one DCO period to settle} 1530 2140 0 0 0.15 0.15 {}
C {nfet.sym} 1750 2100 0 0 {name=Nstartn2 nfin=2}
C {lab_pin.sym} 1730 2100 0 0 {name=l253 lab=armed}
C {lab_pin.sym} 1770 2070 0 0 {name=l254 lab=start_gate_n1}
C {lab_pin.sym} 1770 2130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1770 2100 0 0 {name=l256 lab=vss}
T {2 fins: one DCO period to settle} 1780 2140 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=Nstartn3 nfin=2}
C {lab_pin.sym} -20 2400 0 0 {name=l257 lab=take_b}
C {lab_pin.sym} 20 2370 0 0 {name=l258 lab=start_b}
C {lab_pin.sym} 20 2430 0 0 {name=l259 lab=start_gate_n2}
C {lab_pin.sym} 20 2400 0 0 {name=l260 lab=vss}
T {2 fins: one DCO period to settle} 30 2440 0 0 0.15 0.15 {}
C {nfet.sym} 250 2400 0 0 {name=Nstartn4 nfin=2}
C {lab_pin.sym} 230 2400 0 0 {name=l261 lab=run}
C {lab_pin.sym} 270 2370 0 0 {name=l262 lab=start_gate_n2}
C {lab_pin.sym} 270 2430 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 270 2400 0 0 {name=l264 lab=vss}
T {2 fins: one DCO period to settle} 280 2440 0 0 0.15 0.15 {}
C {pfet.sym} 500 2400 0 0 {name=Nstartp1 nfin=2}
C {lab_pin.sym} 480 2400 0 0 {name=l265 lab=take}
C {lab_pin.sym} 520 2370 0 0 {name=l266 lab=start_b}
C {lab_pin.sym} 520 2430 0 0 {name=l267 lab=start_gate_p}
C {lab_pin.sym} 520 2400 0 0 {name=l268 lab=vdd}
T {2 fins: one DCO period to settle} 530 2440 0 0 0.15 0.15 {}
C {pfet.sym} 750 2400 0 0 {name=Nstartp2 nfin=2}
C {lab_pin.sym} 730 2400 0 0 {name=l269 lab=armed}
C {lab_pin.sym} 770 2370 0 0 {name=l270 lab=start_b}
C {lab_pin.sym} 770 2430 0 0 {name=l271 lab=start_gate_p}
C {lab_pin.sym} 770 2400 0 0 {name=l272 lab=vdd}
T {2 fins: one DCO period to settle} 780 2440 0 0 0.15 0.15 {}
C {pfet.sym} 1000 2400 0 0 {name=Nstartp3 nfin=2}
C {lab_pin.sym} 980 2400 0 0 {name=l273 lab=take_b}
C {lab_pin.sym} 1020 2370 0 0 {name=l274 lab=start_gate_p}
C {lab_pin.sym} 1020 2430 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1020 2400 0 0 {name=l276 lab=vdd}
T {2 fins: one DCO period to settle} 1030 2440 0 0 0.15 0.15 {}
C {pfet.sym} 1250 2400 0 0 {name=Nstartp4 nfin=2}
C {lab_pin.sym} 1230 2400 0 0 {name=l277 lab=run}
C {lab_pin.sym} 1270 2370 0 0 {name=l278 lab=start_gate_p}
C {lab_pin.sym} 1270 2430 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1270 2400 0 0 {name=l280 lab=vdd}
T {2 fins: one DCO period to settle} 1280 2440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2400 0 0 {name=Narmtm1 nfin=2}
C {lab_pin.sym} 1480 2400 0 0 {name=l281 lab=dl_ck2}
C {lab_pin.sym} 1520 2370 0 0 {name=l282 lab=arm_master}
C {lab_pin.sym} 1520 2430 0 0 {name=l283 lab=arm_b}
C {lab_pin.sym} 1520 2400 0 0 {name=l284 lab=vss}
T {2 fins: pass gate into a 2-fin inverter} 1530 2440 0 0 0.15 0.15 {}
C {pfet.sym} 1750 2400 0 0 {name=Narmtm2 nfin=2}
C {lab_pin.sym} 1730 2400 0 0 {name=l285 lab=dl_ck}
C {lab_pin.sym} 1770 2370 0 0 {name=l286 lab=arm_master}
C {lab_pin.sym} 1770 2430 0 0 {name=l287 lab=arm_b}
C {lab_pin.sym} 1770 2400 0 0 {name=l288 lab=vdd}
T {2 fins: pass gate into a 2-fin inverter} 1780 2440 0 0 0.15 0.15 {}
C {pfet.sym} 0 2700 0 0 {name=Narmim1 nfin=2}
C {lab_pin.sym} -20 2700 0 0 {name=l289 lab=arm_master}
C {lab_pin.sym} 20 2670 0 0 {name=l290 lab=arm_master_b}
C {lab_pin.sym} 20 2730 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l292 lab=vdd}
T {2 fins: drives the slave pass gate} 30 2740 0 0 0.15 0.15 {}
C {nfet.sym} 250 2700 0 0 {name=Narmim2 nfin=2}
C {lab_pin.sym} 230 2700 0 0 {name=l293 lab=arm_master}
C {lab_pin.sym} 270 2670 0 0 {name=l294 lab=arm_master_b}
C {lab_pin.sym} 270 2730 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 270 2700 0 0 {name=l296 lab=vss}
T {2 fins: drives the slave pass gate} 280 2740 0 0 0.15 0.15 {}
C {pfet.sym} 500 2700 0 0 {name=Narmkm1 nfin=1}
C {lab_pin.sym} 480 2700 0 0 {name=l297 lab=arm_master_b}
C {lab_pin.sym} 520 2670 0 0 {name=l298 lab=arm_kmp}
C {lab_pin.sym} 520 2730 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 520 2700 0 0 {name=l300 lab=vdd}
T {1 fin: keeper, only holds the node} 530 2740 0 0 0.15 0.15 {}
C {pfet.sym} 750 2700 0 0 {name=Narmkm2 nfin=1}
C {lab_pin.sym} 730 2700 0 0 {name=l301 lab=dl_ck2}
C {lab_pin.sym} 770 2670 0 0 {name=l302 lab=arm_master}
C {lab_pin.sym} 770 2730 0 0 {name=l303 lab=arm_kmp}
C {lab_pin.sym} 770 2700 0 0 {name=l304 lab=vdd}
T {1 fin: keeper, only holds the node} 780 2740 0 0 0.15 0.15 {}
C {nfet.sym} 1000 2700 0 0 {name=Narmkm3 nfin=1}
C {lab_pin.sym} 980 2700 0 0 {name=l305 lab=dl_ck}
C {lab_pin.sym} 1020 2670 0 0 {name=l306 lab=arm_master}
C {lab_pin.sym} 1020 2730 0 0 {name=l307 lab=arm_kmn}
C {lab_pin.sym} 1020 2700 0 0 {name=l308 lab=vss}
T {1 fin: keeper, only holds the node} 1030 2740 0 0 0.15 0.15 {}
C {nfet.sym} 1250 2700 0 0 {name=Narmkm4 nfin=1}
C {lab_pin.sym} 1230 2700 0 0 {name=l309 lab=arm_master_b}
C {lab_pin.sym} 1270 2670 0 0 {name=l310 lab=arm_kmn}
C {lab_pin.sym} 1270 2730 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1270 2700 0 0 {name=l312 lab=vss}
T {1 fin: keeper, only holds the node} 1280 2740 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2700 0 0 {name=Narmts1 nfin=2}
C {lab_pin.sym} 1480 2700 0 0 {name=l313 lab=dl_ck}
C {lab_pin.sym} 1520 2670 0 0 {name=l314 lab=arm_slave}
C {lab_pin.sym} 1520 2730 0 0 {name=l315 lab=arm_master_b}
C {lab_pin.sym} 1520 2700 0 0 {name=l316 lab=vss}
T {2 fins: pass gate into a 2-fin inverter} 1530 2740 0 0 0.15 0.15 {}
C {pfet.sym} 1750 2700 0 0 {name=Narmts2 nfin=2}
C {lab_pin.sym} 1730 2700 0 0 {name=l317 lab=dl_ck2}
C {lab_pin.sym} 1770 2670 0 0 {name=l318 lab=arm_slave}
C {lab_pin.sym} 1770 2730 0 0 {name=l319 lab=arm_master_b}
C {lab_pin.sym} 1770 2700 0 0 {name=l320 lab=vdd}
T {2 fins: pass gate into a 2-fin inverter} 1780 2740 0 0 0.15 0.15 {}
C {pfet.sym} 0 3000 0 0 {name=Narmis1 nfin=2}
C {lab_pin.sym} -20 3000 0 0 {name=l321 lab=arm_slave}
C {lab_pin.sym} 20 2970 0 0 {name=l322 lab=arm_slave_b}
C {lab_pin.sym} 20 3030 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 20 3000 0 0 {name=l324 lab=vdd}
T {2 fins: drives the output inverter} 30 3040 0 0 0.15 0.15 {}
C {nfet.sym} 250 3000 0 0 {name=Narmis2 nfin=2}
C {lab_pin.sym} 230 3000 0 0 {name=l325 lab=arm_slave}
C {lab_pin.sym} 270 2970 0 0 {name=l326 lab=arm_slave_b}
C {lab_pin.sym} 270 3030 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 270 3000 0 0 {name=l328 lab=vss}
T {2 fins: drives the output inverter} 280 3040 0 0 0.15 0.15 {}
C {pfet.sym} 500 3000 0 0 {name=Narmks1 nfin=1}
C {lab_pin.sym} 480 3000 0 0 {name=l329 lab=arm_slave_b}
C {lab_pin.sym} 520 2970 0 0 {name=l330 lab=arm_ksp}
C {lab_pin.sym} 520 3030 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 520 3000 0 0 {name=l332 lab=vdd}
T {1 fin: keeper, only holds the node} 530 3040 0 0 0.15 0.15 {}
C {pfet.sym} 750 3000 0 0 {name=Narmks2 nfin=1}
C {lab_pin.sym} 730 3000 0 0 {name=l333 lab=dl_ck}
C {lab_pin.sym} 770 2970 0 0 {name=l334 lab=arm_slave}
C {lab_pin.sym} 770 3030 0 0 {name=l335 lab=arm_ksp}
C {lab_pin.sym} 770 3000 0 0 {name=l336 lab=vdd}
T {1 fin: keeper, only holds the node} 780 3040 0 0 0.15 0.15 {}
C {nfet.sym} 1000 3000 0 0 {name=Narmks3 nfin=1}
C {lab_pin.sym} 980 3000 0 0 {name=l337 lab=dl_ck2}
C {lab_pin.sym} 1020 2970 0 0 {name=l338 lab=arm_slave}
C {lab_pin.sym} 1020 3030 0 0 {name=l339 lab=arm_ksn}
C {lab_pin.sym} 1020 3000 0 0 {name=l340 lab=vss}
T {1 fin: keeper, only holds the node} 1030 3040 0 0 0.15 0.15 {}
C {nfet.sym} 1250 3000 0 0 {name=Narmks4 nfin=1}
C {lab_pin.sym} 1230 3000 0 0 {name=l341 lab=arm_slave_b}
C {lab_pin.sym} 1270 2970 0 0 {name=l342 lab=arm_ksn}
C {lab_pin.sym} 1270 3030 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1270 3000 0 0 {name=l344 lab=vss}
T {1 fin: keeper, only holds the node} 1280 3040 0 0 0.15 0.15 {}
C {pfet.sym} 1500 3000 0 0 {name=Narmo1 nfin=2}
C {lab_pin.sym} 1480 3000 0 0 {name=l345 lab=arm_slave_b}
C {lab_pin.sym} 1520 2970 0 0 {name=l346 lab=armed}
C {lab_pin.sym} 1520 3030 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1520 3000 0 0 {name=l348 lab=vdd}
T {2 fins: drives two gates} 1530 3040 0 0 0.15 0.15 {}
C {nfet.sym} 1750 3000 0 0 {name=Narmo2 nfin=2}
C {lab_pin.sym} 1730 3000 0 0 {name=l349 lab=arm_slave_b}
C {lab_pin.sym} 1770 2970 0 0 {name=l350 lab=armed}
C {lab_pin.sym} 1770 3030 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1770 3000 0 0 {name=l352 lab=vss}
T {2 fins: drives two gates} 1780 3040 0 0 0.15 0.15 {}
C {nfet.sym} 0 3300 0 0 {name=Nstarttm1 nfin=2}
C {lab_pin.sym} -20 3300 0 0 {name=l353 lab=dl_ck2}
C {lab_pin.sym} 20 3270 0 0 {name=l354 lab=start_master}
C {lab_pin.sym} 20 3330 0 0 {name=l355 lab=start_b}
C {lab_pin.sym} 20 3300 0 0 {name=l356 lab=vss}
T {2 fins: pass gate into a 2-fin inverter} 30 3340 0 0 0.15 0.15 {}
C {pfet.sym} 250 3300 0 0 {name=Nstarttm2 nfin=2}
C {lab_pin.sym} 230 3300 0 0 {name=l357 lab=dl_ck}
C {lab_pin.sym} 270 3270 0 0 {name=l358 lab=start_master}
C {lab_pin.sym} 270 3330 0 0 {name=l359 lab=start_b}
C {lab_pin.sym} 270 3300 0 0 {name=l360 lab=vdd}
T {2 fins: pass gate into a 2-fin inverter} 280 3340 0 0 0.15 0.15 {}
C {pfet.sym} 500 3300 0 0 {name=Nstartim1 nfin=2}
C {lab_pin.sym} 480 3300 0 0 {name=l361 lab=start_master}
C {lab_pin.sym} 520 3270 0 0 {name=l362 lab=start_master_b}
C {lab_pin.sym} 520 3330 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 520 3300 0 0 {name=l364 lab=vdd}
T {2 fins: drives the slave pass gate} 530 3340 0 0 0.15 0.15 {}
C {nfet.sym} 750 3300 0 0 {name=Nstartim2 nfin=2}
C {lab_pin.sym} 730 3300 0 0 {name=l365 lab=start_master}
C {lab_pin.sym} 770 3270 0 0 {name=l366 lab=start_master_b}
C {lab_pin.sym} 770 3330 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 770 3300 0 0 {name=l368 lab=vss}
T {2 fins: drives the slave pass gate} 780 3340 0 0 0.15 0.15 {}
C {pfet.sym} 1000 3300 0 0 {name=Nstartkm1 nfin=1}
C {lab_pin.sym} 980 3300 0 0 {name=l369 lab=start_master_b}
C {lab_pin.sym} 1020 3270 0 0 {name=l370 lab=start_kmp}
C {lab_pin.sym} 1020 3330 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1020 3300 0 0 {name=l372 lab=vdd}
T {1 fin: keeper, only holds the node} 1030 3340 0 0 0.15 0.15 {}
C {pfet.sym} 1250 3300 0 0 {name=Nstartkm2 nfin=1}
C {lab_pin.sym} 1230 3300 0 0 {name=l373 lab=dl_ck2}
C {lab_pin.sym} 1270 3270 0 0 {name=l374 lab=start_master}
C {lab_pin.sym} 1270 3330 0 0 {name=l375 lab=start_kmp}
C {lab_pin.sym} 1270 3300 0 0 {name=l376 lab=vdd}
T {1 fin: keeper, only holds the node} 1280 3340 0 0 0.15 0.15 {}
C {nfet.sym} 1500 3300 0 0 {name=Nstartkm3 nfin=1}
C {lab_pin.sym} 1480 3300 0 0 {name=l377 lab=dl_ck}
C {lab_pin.sym} 1520 3270 0 0 {name=l378 lab=start_master}
C {lab_pin.sym} 1520 3330 0 0 {name=l379 lab=start_kmn}
C {lab_pin.sym} 1520 3300 0 0 {name=l380 lab=vss}
T {1 fin: keeper, only holds the node} 1530 3340 0 0 0.15 0.15 {}
C {nfet.sym} 1750 3300 0 0 {name=Nstartkm4 nfin=1}
C {lab_pin.sym} 1730 3300 0 0 {name=l381 lab=start_master_b}
C {lab_pin.sym} 1770 3270 0 0 {name=l382 lab=start_kmn}
C {lab_pin.sym} 1770 3330 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1770 3300 0 0 {name=l384 lab=vss}
T {1 fin: keeper, only holds the node} 1780 3340 0 0 0.15 0.15 {}
C {nfet.sym} 0 3600 0 0 {name=Nstartts1 nfin=2}
C {lab_pin.sym} -20 3600 0 0 {name=l385 lab=dl_ck}
C {lab_pin.sym} 20 3570 0 0 {name=l386 lab=start_slave}
C {lab_pin.sym} 20 3630 0 0 {name=l387 lab=start_master_b}
C {lab_pin.sym} 20 3600 0 0 {name=l388 lab=vss}
T {2 fins: pass gate into a 2-fin inverter} 30 3640 0 0 0.15 0.15 {}
C {pfet.sym} 250 3600 0 0 {name=Nstartts2 nfin=2}
C {lab_pin.sym} 230 3600 0 0 {name=l389 lab=dl_ck2}
C {lab_pin.sym} 270 3570 0 0 {name=l390 lab=start_slave}
C {lab_pin.sym} 270 3630 0 0 {name=l391 lab=start_master_b}
C {lab_pin.sym} 270 3600 0 0 {name=l392 lab=vdd}
T {2 fins: pass gate into a 2-fin inverter} 280 3640 0 0 0.15 0.15 {}
C {pfet.sym} 500 3600 0 0 {name=Nstartis1 nfin=2}
C {lab_pin.sym} 480 3600 0 0 {name=l393 lab=start_slave}
C {lab_pin.sym} 520 3570 0 0 {name=l394 lab=start_slave_b}
C {lab_pin.sym} 520 3630 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 520 3600 0 0 {name=l396 lab=vdd}
T {2 fins: drives the output inverter} 530 3640 0 0 0.15 0.15 {}
C {nfet.sym} 750 3600 0 0 {name=Nstartis2 nfin=2}
C {lab_pin.sym} 730 3600 0 0 {name=l397 lab=start_slave}
C {lab_pin.sym} 770 3570 0 0 {name=l398 lab=start_slave_b}
C {lab_pin.sym} 770 3630 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 770 3600 0 0 {name=l400 lab=vss}
T {2 fins: drives the output inverter} 780 3640 0 0 0.15 0.15 {}
C {pfet.sym} 1000 3600 0 0 {name=Nstartks1 nfin=1}
C {lab_pin.sym} 980 3600 0 0 {name=l401 lab=start_slave_b}
C {lab_pin.sym} 1020 3570 0 0 {name=l402 lab=start_ksp}
C {lab_pin.sym} 1020 3630 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1020 3600 0 0 {name=l404 lab=vdd}
T {1 fin: keeper, only holds the node} 1030 3640 0 0 0.15 0.15 {}
C {pfet.sym} 1250 3600 0 0 {name=Nstartks2 nfin=1}
C {lab_pin.sym} 1230 3600 0 0 {name=l405 lab=dl_ck}
C {lab_pin.sym} 1270 3570 0 0 {name=l406 lab=start_slave}
C {lab_pin.sym} 1270 3630 0 0 {name=l407 lab=start_ksp}
C {lab_pin.sym} 1270 3600 0 0 {name=l408 lab=vdd}
T {1 fin: keeper, only holds the node} 1280 3640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 3600 0 0 {name=Nstartks3 nfin=1}
C {lab_pin.sym} 1480 3600 0 0 {name=l409 lab=dl_ck2}
C {lab_pin.sym} 1520 3570 0 0 {name=l410 lab=start_slave}
C {lab_pin.sym} 1520 3630 0 0 {name=l411 lab=start_ksn}
C {lab_pin.sym} 1520 3600 0 0 {name=l412 lab=vss}
T {1 fin: keeper, only holds the node} 1530 3640 0 0 0.15 0.15 {}
C {nfet.sym} 1750 3600 0 0 {name=Nstartks4 nfin=1}
C {lab_pin.sym} 1730 3600 0 0 {name=l413 lab=start_slave_b}
C {lab_pin.sym} 1770 3570 0 0 {name=l414 lab=start_ksn}
C {lab_pin.sym} 1770 3630 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 1770 3600 0 0 {name=l416 lab=vss}
T {1 fin: keeper, only holds the node} 1780 3640 0 0 0.15 0.15 {}
C {pfet.sym} 0 3900 0 0 {name=Nstarto1 nfin=3}
C {lab_pin.sym} -20 3900 0 0 {name=l417 lab=start_slave_b}
C {lab_pin.sym} 20 3870 0 0 {name=l418 lab=run}
C {lab_pin.sym} 20 3930 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 20 3900 0 0 {name=l420 lab=vdd}
T {3 fins: drives the rise latch of pdiv_core} 30 3940 0 0 0.15 0.15 {}
C {nfet.sym} 250 3900 0 0 {name=Nstarto2 nfin=3}
C {lab_pin.sym} 230 3900 0 0 {name=l421 lab=start_slave_b}
C {lab_pin.sym} 270 3870 0 0 {name=l422 lab=run}
C {lab_pin.sym} 270 3930 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 270 3900 0 0 {name=l424 lab=vss}
T {3 fins: drives the rise latch of pdiv_core} 280 3940 0 0 0.15 0.15 {}
C {capa.sym} 0 4400 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 4370 0 0 {name=l425 lab=ref_n}
C {lab_pin.sym} 0 4430 0 0 {name=l426 lab=vss}
C {capa.sym} 150 4400 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 150 4370 0 0 {name=l427 lab=fb_n}
C {lab_pin.sym} 150 4430 0 0 {name=l428 lab=vss}
C {capa.sym} 300 4400 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 300 4370 0 0 {name=l429 lab=fb_ck}
C {lab_pin.sym} 300 4430 0 0 {name=l430 lab=vss}
C {capa.sym} 450 4400 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 450 4370 0 0 {name=l431 lab=dl_ck1}
C {lab_pin.sym} 450 4430 0 0 {name=l432 lab=vss}
C {capa.sym} 600 4400 0 0 {name=C5 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 4370 0 0 {name=l433 lab=dl_ck2}
C {lab_pin.sym} 600 4430 0 0 {name=l434 lab=vss}
C {capa.sym} 750 4400 0 0 {name=C6 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 750 4370 0 0 {name=l435 lab=dl_ck}
C {lab_pin.sym} 750 4430 0 0 {name=l436 lab=vss}
C {capa.sym} 900 4400 0 0 {name=C7 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 900 4370 0 0 {name=l437 lab=sample_pmid}
C {lab_pin.sym} 900 4430 0 0 {name=l438 lab=vss}
C {capa.sym} 1050 4400 0 0 {name=C8 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 4370 0 0 {name=l439 lab=sample_stage1}
C {lab_pin.sym} 1050 4430 0 0 {name=l440 lab=vss}
C {capa.sym} 1200 4400 0 0 {name=C9 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1200 4370 0 0 {name=l441 lab=sample_stage2}
C {lab_pin.sym} 1200 4430 0 0 {name=l442 lab=vss}
C {capa.sym} 1350 4400 0 0 {name=C10 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1350 4370 0 0 {name=l443 lab=sample_nmid}
C {lab_pin.sym} 1350 4430 0 0 {name=l444 lab=vss}
C {capa.sym} 1500 4400 0 0 {name=C11 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1500 4370 0 0 {name=l445 lab=sample_omid}
C {lab_pin.sym} 1500 4430 0 0 {name=l446 lab=vss}
C {capa.sym} 1650 4400 0 0 {name=C12 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1650 4370 0 0 {name=l447 lab=seen}
C {lab_pin.sym} 1650 4430 0 0 {name=l448 lab=vss}
C {capa.sym} 1800 4400 0 0 {name=C13 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1800 4370 0 0 {name=l449 lab=delay1_pmid}
C {lab_pin.sym} 1800 4430 0 0 {name=l450 lab=vss}
C {capa.sym} 1950 4400 0 0 {name=C14 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1950 4370 0 0 {name=l451 lab=delay1_stage1}
C {lab_pin.sym} 1950 4430 0 0 {name=l452 lab=vss}
C {capa.sym} 2100 4400 0 0 {name=C15 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2100 4370 0 0 {name=l453 lab=delay1_stage2}
C {lab_pin.sym} 2100 4430 0 0 {name=l454 lab=vss}
C {capa.sym} 2250 4400 0 0 {name=C16 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2250 4370 0 0 {name=l455 lab=delay1_nmid}
C {lab_pin.sym} 2250 4430 0 0 {name=l456 lab=vss}
C {capa.sym} 2400 4400 0 0 {name=C17 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2400 4370 0 0 {name=l457 lab=delay1_omid}
C {lab_pin.sym} 2400 4430 0 0 {name=l458 lab=vss}
C {capa.sym} 2550 4400 0 0 {name=C18 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2550 4370 0 0 {name=l459 lab=seen1_b}
C {lab_pin.sym} 2550 4430 0 0 {name=l460 lab=vss}
C {capa.sym} 2700 4400 0 0 {name=C19 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2700 4370 0 0 {name=l461 lab=delay2_pmid}
C {lab_pin.sym} 2700 4430 0 0 {name=l462 lab=vss}
C {capa.sym} 2850 4400 0 0 {name=C20 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 2850 4370 0 0 {name=l463 lab=delay2_stage1}
C {lab_pin.sym} 2850 4430 0 0 {name=l464 lab=vss}
C {capa.sym} 3000 4400 0 0 {name=C21 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3000 4370 0 0 {name=l465 lab=delay2_stage2}
C {lab_pin.sym} 3000 4430 0 0 {name=l466 lab=vss}
C {capa.sym} 3150 4400 0 0 {name=C22 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3150 4370 0 0 {name=l467 lab=delay2_nmid}
C {lab_pin.sym} 3150 4430 0 0 {name=l468 lab=vss}
C {capa.sym} 3300 4400 0 0 {name=C23 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3300 4370 0 0 {name=l469 lab=delay2_omid}
C {lab_pin.sym} 3300 4430 0 0 {name=l470 lab=vss}
C {capa.sym} 3450 4400 0 0 {name=C24 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3450 4370 0 0 {name=l471 lab=seen2}
C {lab_pin.sym} 3450 4430 0 0 {name=l472 lab=vss}
C {capa.sym} 3600 4400 0 0 {name=C25 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3600 4370 0 0 {name=l473 lab=delay3_pmid}
C {lab_pin.sym} 3600 4430 0 0 {name=l474 lab=vss}
C {capa.sym} 3750 4400 0 0 {name=C26 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3750 4370 0 0 {name=l475 lab=delay3_stage1}
C {lab_pin.sym} 3750 4430 0 0 {name=l476 lab=vss}
C {capa.sym} 3900 4400 0 0 {name=C27 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 3900 4370 0 0 {name=l477 lab=delay3_stage2}
C {lab_pin.sym} 3900 4430 0 0 {name=l478 lab=vss}
C {capa.sym} 4050 4400 0 0 {name=C28 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4050 4370 0 0 {name=l479 lab=delay3_nmid}
C {lab_pin.sym} 4050 4430 0 0 {name=l480 lab=vss}
C {capa.sym} 4200 4400 0 0 {name=C29 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4200 4370 0 0 {name=l481 lab=delay3_omid}
C {lab_pin.sym} 4200 4430 0 0 {name=l482 lab=vss}
C {capa.sym} 4350 4400 0 0 {name=C30 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4350 4370 0 0 {name=l483 lab=seen3_b}
C {lab_pin.sym} 4350 4430 0 0 {name=l484 lab=vss}
C {capa.sym} 4500 4400 0 0 {name=C31 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4500 4370 0 0 {name=l485 lab=take}
C {lab_pin.sym} 4500 4430 0 0 {name=l486 lab=vss}
C {capa.sym} 4650 4400 0 0 {name=C32 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4650 4370 0 0 {name=l487 lab=take_b}
C {lab_pin.sym} 4650 4430 0 0 {name=l488 lab=vss}
C {capa.sym} 4800 4400 0 0 {name=C33 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4800 4370 0 0 {name=l489 lab=take_mid1}
C {lab_pin.sym} 4800 4430 0 0 {name=l490 lab=vss}
C {capa.sym} 4950 4400 0 0 {name=C34 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 4950 4370 0 0 {name=l491 lab=take_mid2}
C {lab_pin.sym} 4950 4430 0 0 {name=l492 lab=vss}
C {capa.sym} 5100 4400 0 0 {name=C35 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 5100 4370 0 0 {name=l493 lab=arm_b}
C {lab_pin.sym} 5100 4430 0 0 {name=l494 lab=vss}
C {capa.sym} 5250 4400 0 0 {name=C36 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 5250 4370 0 0 {name=l495 lab=arm_gate_n}
C {lab_pin.sym} 5250 4430 0 0 {name=l496 lab=vss}
C {capa.sym} 5400 4400 0 0 {name=C37 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 5400 4370 0 0 {name=l497 lab=arm_gate_p}
C {lab_pin.sym} 5400 4430 0 0 {name=l498 lab=vss}
C {capa.sym} 5550 4400 0 0 {name=C38 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 5550 4370 0 0 {name=l499 lab=start_b}
C {lab_pin.sym} 5550 4430 0 0 {name=l500 lab=vss}
C {capa.sym} 5700 4400 0 0 {name=C39 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 5700 4370 0 0 {name=l501 lab=start_gate_n1}
C {lab_pin.sym} 5700 4430 0 0 {name=l502 lab=vss}
C {capa.sym} 5850 4400 0 0 {name=C40 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 5850 4370 0 0 {name=l503 lab=start_gate_n2}
C {lab_pin.sym} 5850 4430 0 0 {name=l504 lab=vss}
C {capa.sym} 6000 4400 0 0 {name=C41 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 6000 4370 0 0 {name=l505 lab=start_gate_p}
C {lab_pin.sym} 6000 4430 0 0 {name=l506 lab=vss}
C {capa.sym} 6150 4400 0 0 {name=C42 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 6150 4370 0 0 {name=l507 lab=arm_master}
C {lab_pin.sym} 6150 4430 0 0 {name=l508 lab=vss}
C {capa.sym} 6300 4400 0 0 {name=C43 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 6300 4370 0 0 {name=l509 lab=arm_master_b}
C {lab_pin.sym} 6300 4430 0 0 {name=l510 lab=vss}
C {capa.sym} 6450 4400 0 0 {name=C44 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 6450 4370 0 0 {name=l511 lab=arm_kmp}
C {lab_pin.sym} 6450 4430 0 0 {name=l512 lab=vss}
C {capa.sym} 6600 4400 0 0 {name=C45 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 6600 4370 0 0 {name=l513 lab=arm_kmn}
C {lab_pin.sym} 6600 4430 0 0 {name=l514 lab=vss}
C {capa.sym} 6750 4400 0 0 {name=C46 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 6750 4370 0 0 {name=l515 lab=arm_slave}
C {lab_pin.sym} 6750 4430 0 0 {name=l516 lab=vss}
C {capa.sym} 6900 4400 0 0 {name=C47 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 6900 4370 0 0 {name=l517 lab=arm_slave_b}
C {lab_pin.sym} 6900 4430 0 0 {name=l518 lab=vss}
C {capa.sym} 7050 4400 0 0 {name=C48 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 7050 4370 0 0 {name=l519 lab=arm_ksp}
C {lab_pin.sym} 7050 4430 0 0 {name=l520 lab=vss}
C {capa.sym} 7200 4400 0 0 {name=C49 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 7200 4370 0 0 {name=l521 lab=arm_ksn}
C {lab_pin.sym} 7200 4430 0 0 {name=l522 lab=vss}
C {capa.sym} 7350 4400 0 0 {name=C50 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 7350 4370 0 0 {name=l523 lab=armed}
C {lab_pin.sym} 7350 4430 0 0 {name=l524 lab=vss}
C {capa.sym} 7500 4400 0 0 {name=C51 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 7500 4370 0 0 {name=l525 lab=start_master}
C {lab_pin.sym} 7500 4430 0 0 {name=l526 lab=vss}
C {capa.sym} 7650 4400 0 0 {name=C52 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 7650 4370 0 0 {name=l527 lab=start_master_b}
C {lab_pin.sym} 7650 4430 0 0 {name=l528 lab=vss}
C {capa.sym} 7800 4400 0 0 {name=C53 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 7800 4370 0 0 {name=l529 lab=start_kmp}
C {lab_pin.sym} 7800 4430 0 0 {name=l530 lab=vss}
C {capa.sym} 7950 4400 0 0 {name=C54 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 7950 4370 0 0 {name=l531 lab=start_kmn}
C {lab_pin.sym} 7950 4430 0 0 {name=l532 lab=vss}
C {capa.sym} 8100 4400 0 0 {name=C55 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 8100 4370 0 0 {name=l533 lab=start_slave}
C {lab_pin.sym} 8100 4430 0 0 {name=l534 lab=vss}
C {capa.sym} 8250 4400 0 0 {name=C56 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 8250 4370 0 0 {name=l535 lab=start_slave_b}
C {lab_pin.sym} 8250 4430 0 0 {name=l536 lab=vss}
C {capa.sym} 8400 4400 0 0 {name=C57 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 8400 4370 0 0 {name=l537 lab=start_ksp}
C {lab_pin.sym} 8400 4430 0 0 {name=l538 lab=vss}
C {capa.sym} 8550 4400 0 0 {name=C58 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 8550 4370 0 0 {name=l539 lab=start_ksn}
C {lab_pin.sym} 8550 4430 0 0 {name=l540 lab=vss}
C {capa.sym} 8700 4400 0 0 {name=C59 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 8700 4370 0 0 {name=l541 lab=run}
C {lab_pin.sym} 8700 4430 0 0 {name=l542 lab=vss}
T {seen2 and seen3_b are both high for one fb_pd period, two rising edges after the fb_pd falling edge that first sees} -400 4520 0 0 0.2 0.2 {}
T {ref_pd high. The start flop takes that slot on dl_out three DCO periods after the aligned edge.} -400 4560 0 0 0.2 0.2 {}
T {The first slot with restart high clears run and sets armed. The next one sets run, and pdiv_core gives its first q edge} -400 4600 0 0 0.2 0.2 {}
T {one DCO period later, in phase with the aligned edge at divide by 1, 2 and 4. run then holds whatever restart does,} -400 4640 0 0 0.2 0.2 {}
T {and armed clears while restart is low.} -400 4680 0 0 0.2 0.2 {}
