v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref_clk}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=fb_i}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=fb_q}
C {opin.sym} -400 -540 0 0 {name=p4 lab=up}
C {opin.sym} -400 -520 0 0 {name=p5 lab=dn}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1p nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: 24 fins of clock gates in four flops} 40 30 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=N1n nfin=4}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ref_clk}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 720 0 0 0 {name=N2p nfin=4}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 1080 0 0 0 {name=N2n nfin=4}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 1440 0 0 0 {name=N31 nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=3m}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=fb_i}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {2 fins: master pass gate} 1480 30 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=N32 nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=3m}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=fb_i}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {pfet.sym} 0 240 0 0 {name=N33 nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=3mb}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=3m}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
C {nfet.sym} 360 240 0 0 {name=N34 nfin=2}
C {lab_pin.sym} 380 210 0 0 {name=l29 lab=3mb}
C {lab_pin.sym} 340 240 0 0 {name=l30 lab=3m}
C {lab_pin.sym} 380 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 240 0 0 {name=l32 lab=vss}
C {pfet.sym} 720 240 0 0 {name=N35 nfin=1}
C {lab_pin.sym} 740 210 0 0 {name=l33 lab=3k1}
C {lab_pin.sym} 700 240 0 0 {name=l34 lab=3mb}
C {lab_pin.sym} 740 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 240 0 0 {name=l36 lab=vdd}
T {1 fin: keepers only hold the node} 760 270 0 0 0.15 0.15 {}
C {pfet.sym} 1080 240 0 0 {name=N36 nfin=1}
C {lab_pin.sym} 1100 210 0 0 {name=l37 lab=3m}
C {lab_pin.sym} 1060 240 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 1100 270 0 0 {name=l39 lab=3k1}
C {lab_pin.sym} 1100 240 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1440 240 0 0 {name=N37 nfin=1}
C {lab_pin.sym} 1460 210 0 0 {name=l41 lab=3m}
C {lab_pin.sym} 1420 240 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1460 270 0 0 {name=l43 lab=3k2}
C {lab_pin.sym} 1460 240 0 0 {name=l44 lab=vss}
C {nfet.sym} 1800 240 0 0 {name=N38 nfin=1}
C {lab_pin.sym} 1820 210 0 0 {name=l45 lab=3k2}
C {lab_pin.sym} 1780 240 0 0 {name=l46 lab=3mb}
C {lab_pin.sym} 1820 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 480 0 0 {name=N39 nfin=2}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=i1b}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=3mb}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
C {pfet.sym} 360 480 0 0 {name=N310 nfin=2}
C {lab_pin.sym} 380 450 0 0 {name=l53 lab=i1b}
C {lab_pin.sym} 340 480 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 380 510 0 0 {name=l55 lab=3mb}
C {lab_pin.sym} 380 480 0 0 {name=l56 lab=vdd}
C {pfet.sym} 720 480 0 0 {name=N311 nfin=2}
C {lab_pin.sym} 740 450 0 0 {name=l57 lab=i1}
C {lab_pin.sym} 700 480 0 0 {name=l58 lab=i1b}
C {lab_pin.sym} 740 510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 740 480 0 0 {name=l60 lab=vdd}
T {2 fins: drives the next flop and two XOR gates} 760 510 0 0 0.15 0.15 {}
C {nfet.sym} 1080 480 0 0 {name=N312 nfin=2}
C {lab_pin.sym} 1100 450 0 0 {name=l61 lab=i1}
C {lab_pin.sym} 1060 480 0 0 {name=l62 lab=i1b}
C {lab_pin.sym} 1100 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l64 lab=vss}
C {pfet.sym} 1440 480 0 0 {name=N313 nfin=1}
C {lab_pin.sym} 1460 450 0 0 {name=l65 lab=3k3}
C {lab_pin.sym} 1420 480 0 0 {name=l66 lab=i1}
C {lab_pin.sym} 1460 510 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1460 480 0 0 {name=l68 lab=vdd}
C {pfet.sym} 1800 480 0 0 {name=N314 nfin=1}
C {lab_pin.sym} 1820 450 0 0 {name=l69 lab=i1b}
C {lab_pin.sym} 1780 480 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 1820 510 0 0 {name=l71 lab=3k3}
C {lab_pin.sym} 1820 480 0 0 {name=l72 lab=vdd}
C {nfet.sym} 0 720 0 0 {name=N315 nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=i1b}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=3k4}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
C {nfet.sym} 360 720 0 0 {name=N316 nfin=1}
C {lab_pin.sym} 380 690 0 0 {name=l77 lab=3k4}
C {lab_pin.sym} 340 720 0 0 {name=l78 lab=i1}
C {lab_pin.sym} 380 750 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=l80 lab=vss}
C {nfet.sym} 720 720 0 0 {name=N41 nfin=2}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=4m}
C {lab_pin.sym} 700 720 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 740 750 0 0 {name=l83 lab=fb_q}
C {lab_pin.sym} 740 720 0 0 {name=l84 lab=vss}
T {2 fins: master pass gate} 760 750 0 0 0.15 0.15 {}
C {pfet.sym} 1080 720 0 0 {name=N42 nfin=2}
C {lab_pin.sym} 1100 690 0 0 {name=l85 lab=4m}
C {lab_pin.sym} 1060 720 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 1100 750 0 0 {name=l87 lab=fb_q}
C {lab_pin.sym} 1100 720 0 0 {name=l88 lab=vdd}
C {pfet.sym} 1440 720 0 0 {name=N43 nfin=2}
C {lab_pin.sym} 1460 690 0 0 {name=l89 lab=4mb}
C {lab_pin.sym} 1420 720 0 0 {name=l90 lab=4m}
C {lab_pin.sym} 1460 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1460 720 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1800 720 0 0 {name=N44 nfin=2}
C {lab_pin.sym} 1820 690 0 0 {name=l93 lab=4mb}
C {lab_pin.sym} 1780 720 0 0 {name=l94 lab=4m}
C {lab_pin.sym} 1820 750 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1820 720 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 960 0 0 {name=N45 nfin=1}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=4k1}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=4mb}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vdd}
T {1 fin: keepers only hold the node} 40 990 0 0 0.15 0.15 {}
C {pfet.sym} 360 960 0 0 {name=N46 nfin=1}
C {lab_pin.sym} 380 930 0 0 {name=l101 lab=4m}
C {lab_pin.sym} 340 960 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 380 990 0 0 {name=l103 lab=4k1}
C {lab_pin.sym} 380 960 0 0 {name=l104 lab=vdd}
C {nfet.sym} 720 960 0 0 {name=N47 nfin=1}
C {lab_pin.sym} 740 930 0 0 {name=l105 lab=4m}
C {lab_pin.sym} 700 960 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 740 990 0 0 {name=l107 lab=4k2}
C {lab_pin.sym} 740 960 0 0 {name=l108 lab=vss}
C {nfet.sym} 1080 960 0 0 {name=N48 nfin=1}
C {lab_pin.sym} 1100 930 0 0 {name=l109 lab=4k2}
C {lab_pin.sym} 1060 960 0 0 {name=l110 lab=4mb}
C {lab_pin.sym} 1100 990 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1100 960 0 0 {name=l112 lab=vss}
C {nfet.sym} 1440 960 0 0 {name=N49 nfin=2}
C {lab_pin.sym} 1460 930 0 0 {name=l113 lab=q1b}
C {lab_pin.sym} 1420 960 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1460 990 0 0 {name=l115 lab=4mb}
C {lab_pin.sym} 1460 960 0 0 {name=l116 lab=vss}
C {pfet.sym} 1800 960 0 0 {name=N410 nfin=2}
C {lab_pin.sym} 1820 930 0 0 {name=l117 lab=q1b}
C {lab_pin.sym} 1780 960 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 1820 990 0 0 {name=l119 lab=4mb}
C {lab_pin.sym} 1820 960 0 0 {name=l120 lab=vdd}
C {pfet.sym} 0 1200 0 0 {name=N411 nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=q1}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=q1b}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
T {2 fins: drives the next flop and two XOR gates} 40 1230 0 0 0.15 0.15 {}
C {nfet.sym} 360 1200 0 0 {name=N412 nfin=2}
C {lab_pin.sym} 380 1170 0 0 {name=l125 lab=q1}
C {lab_pin.sym} 340 1200 0 0 {name=l126 lab=q1b}
C {lab_pin.sym} 380 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l128 lab=vss}
C {pfet.sym} 720 1200 0 0 {name=N413 nfin=1}
C {lab_pin.sym} 740 1170 0 0 {name=l129 lab=4k3}
C {lab_pin.sym} 700 1200 0 0 {name=l130 lab=q1}
C {lab_pin.sym} 740 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l132 lab=vdd}
C {pfet.sym} 1080 1200 0 0 {name=N414 nfin=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l133 lab=q1b}
C {lab_pin.sym} 1060 1200 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 1100 1230 0 0 {name=l135 lab=4k3}
C {lab_pin.sym} 1100 1200 0 0 {name=l136 lab=vdd}
C {nfet.sym} 1440 1200 0 0 {name=N415 nfin=1}
C {lab_pin.sym} 1460 1170 0 0 {name=l137 lab=q1b}
C {lab_pin.sym} 1420 1200 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 1460 1230 0 0 {name=l139 lab=4k4}
C {lab_pin.sym} 1460 1200 0 0 {name=l140 lab=vss}
C {nfet.sym} 1800 1200 0 0 {name=N416 nfin=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l141 lab=4k4}
C {lab_pin.sym} 1780 1200 0 0 {name=l142 lab=q1}
C {lab_pin.sym} 1820 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l144 lab=vss}
C {nfet.sym} 0 1440 0 0 {name=N51 nfin=2}
C {lab_pin.sym} 20 1410 0 0 {name=l145 lab=5m}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=ckb}
C {lab_pin.sym} 20 1470 0 0 {name=l147 lab=i1}
C {lab_pin.sym} 20 1440 0 0 {name=l148 lab=vss}
T {2 fins: master pass gate} 40 1470 0 0 0.15 0.15 {}
C {pfet.sym} 360 1440 0 0 {name=N52 nfin=2}
C {lab_pin.sym} 380 1410 0 0 {name=l149 lab=5m}
C {lab_pin.sym} 340 1440 0 0 {name=l150 lab=ck}
C {lab_pin.sym} 380 1470 0 0 {name=l151 lab=i1}
C {lab_pin.sym} 380 1440 0 0 {name=l152 lab=vdd}
C {pfet.sym} 720 1440 0 0 {name=N53 nfin=2}
C {lab_pin.sym} 740 1410 0 0 {name=l153 lab=5mb}
C {lab_pin.sym} 700 1440 0 0 {name=l154 lab=5m}
C {lab_pin.sym} 740 1470 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 740 1440 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1080 1440 0 0 {name=N54 nfin=2}
C {lab_pin.sym} 1100 1410 0 0 {name=l157 lab=5mb}
C {lab_pin.sym} 1060 1440 0 0 {name=l158 lab=5m}
C {lab_pin.sym} 1100 1470 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l160 lab=vss}
C {pfet.sym} 1440 1440 0 0 {name=N55 nfin=1}
C {lab_pin.sym} 1460 1410 0 0 {name=l161 lab=5k1}
C {lab_pin.sym} 1420 1440 0 0 {name=l162 lab=5mb}
C {lab_pin.sym} 1460 1470 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1460 1440 0 0 {name=l164 lab=vdd}
T {1 fin: keepers only hold the node} 1480 1470 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1440 0 0 {name=N56 nfin=1}
C {lab_pin.sym} 1820 1410 0 0 {name=l165 lab=5m}
C {lab_pin.sym} 1780 1440 0 0 {name=l166 lab=ckb}
C {lab_pin.sym} 1820 1470 0 0 {name=l167 lab=5k1}
C {lab_pin.sym} 1820 1440 0 0 {name=l168 lab=vdd}
C {nfet.sym} 0 1680 0 0 {name=N57 nfin=1}
C {lab_pin.sym} 20 1650 0 0 {name=l169 lab=5m}
C {lab_pin.sym} -20 1680 0 0 {name=l170 lab=ck}
C {lab_pin.sym} 20 1710 0 0 {name=l171 lab=5k2}
C {lab_pin.sym} 20 1680 0 0 {name=l172 lab=vss}
C {nfet.sym} 360 1680 0 0 {name=N58 nfin=1}
C {lab_pin.sym} 380 1650 0 0 {name=l173 lab=5k2}
C {lab_pin.sym} 340 1680 0 0 {name=l174 lab=5mb}
C {lab_pin.sym} 380 1710 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 380 1680 0 0 {name=l176 lab=vss}
C {nfet.sym} 720 1680 0 0 {name=N59 nfin=2}
C {lab_pin.sym} 740 1650 0 0 {name=l177 lab=i0b}
C {lab_pin.sym} 700 1680 0 0 {name=l178 lab=ck}
C {lab_pin.sym} 740 1710 0 0 {name=l179 lab=5mb}
C {lab_pin.sym} 740 1680 0 0 {name=l180 lab=vss}
C {pfet.sym} 1080 1680 0 0 {name=N510 nfin=2}
C {lab_pin.sym} 1100 1650 0 0 {name=l181 lab=i0b}
C {lab_pin.sym} 1060 1680 0 0 {name=l182 lab=ckb}
C {lab_pin.sym} 1100 1710 0 0 {name=l183 lab=5mb}
C {lab_pin.sym} 1100 1680 0 0 {name=l184 lab=vdd}
C {pfet.sym} 1440 1680 0 0 {name=N511 nfin=2}
C {lab_pin.sym} 1460 1650 0 0 {name=l185 lab=i0}
C {lab_pin.sym} 1420 1680 0 0 {name=l186 lab=i0b}
C {lab_pin.sym} 1460 1710 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 1680 0 0 {name=l188 lab=vdd}
T {2 fins: drives the next flop and two XOR gates} 1480 1710 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1680 0 0 {name=N512 nfin=2}
C {lab_pin.sym} 1820 1650 0 0 {name=l189 lab=i0}
C {lab_pin.sym} 1780 1680 0 0 {name=l190 lab=i0b}
C {lab_pin.sym} 1820 1710 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1820 1680 0 0 {name=l192 lab=vss}
C {pfet.sym} 0 1920 0 0 {name=N513 nfin=1}
C {lab_pin.sym} 20 1890 0 0 {name=l193 lab=5k3}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=i0}
C {lab_pin.sym} 20 1950 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l196 lab=vdd}
C {pfet.sym} 360 1920 0 0 {name=N514 nfin=1}
C {lab_pin.sym} 380 1890 0 0 {name=l197 lab=i0b}
C {lab_pin.sym} 340 1920 0 0 {name=l198 lab=ck}
C {lab_pin.sym} 380 1950 0 0 {name=l199 lab=5k3}
C {lab_pin.sym} 380 1920 0 0 {name=l200 lab=vdd}
C {nfet.sym} 720 1920 0 0 {name=N515 nfin=1}
C {lab_pin.sym} 740 1890 0 0 {name=l201 lab=i0b}
C {lab_pin.sym} 700 1920 0 0 {name=l202 lab=ckb}
C {lab_pin.sym} 740 1950 0 0 {name=l203 lab=5k4}
C {lab_pin.sym} 740 1920 0 0 {name=l204 lab=vss}
C {nfet.sym} 1080 1920 0 0 {name=N516 nfin=1}
C {lab_pin.sym} 1100 1890 0 0 {name=l205 lab=5k4}
C {lab_pin.sym} 1060 1920 0 0 {name=l206 lab=i0}
C {lab_pin.sym} 1100 1950 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1100 1920 0 0 {name=l208 lab=vss}
C {nfet.sym} 1440 1920 0 0 {name=N61 nfin=2}
C {lab_pin.sym} 1460 1890 0 0 {name=l209 lab=6m}
C {lab_pin.sym} 1420 1920 0 0 {name=l210 lab=ckb}
C {lab_pin.sym} 1460 1950 0 0 {name=l211 lab=q1}
C {lab_pin.sym} 1460 1920 0 0 {name=l212 lab=vss}
T {2 fins: master pass gate} 1480 1950 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1920 0 0 {name=N62 nfin=2}
C {lab_pin.sym} 1820 1890 0 0 {name=l213 lab=6m}
C {lab_pin.sym} 1780 1920 0 0 {name=l214 lab=ck}
C {lab_pin.sym} 1820 1950 0 0 {name=l215 lab=q1}
C {lab_pin.sym} 1820 1920 0 0 {name=l216 lab=vdd}
C {pfet.sym} 0 2160 0 0 {name=N63 nfin=2}
C {lab_pin.sym} 20 2130 0 0 {name=l217 lab=6mb}
C {lab_pin.sym} -20 2160 0 0 {name=l218 lab=6m}
C {lab_pin.sym} 20 2190 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2160 0 0 {name=l220 lab=vdd}
C {nfet.sym} 360 2160 0 0 {name=N64 nfin=2}
C {lab_pin.sym} 380 2130 0 0 {name=l221 lab=6mb}
C {lab_pin.sym} 340 2160 0 0 {name=l222 lab=6m}
C {lab_pin.sym} 380 2190 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 380 2160 0 0 {name=l224 lab=vss}
C {pfet.sym} 720 2160 0 0 {name=N65 nfin=1}
C {lab_pin.sym} 740 2130 0 0 {name=l225 lab=6k1}
C {lab_pin.sym} 700 2160 0 0 {name=l226 lab=6mb}
C {lab_pin.sym} 740 2190 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 740 2160 0 0 {name=l228 lab=vdd}
T {1 fin: keepers only hold the node} 760 2190 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2160 0 0 {name=N66 nfin=1}
C {lab_pin.sym} 1100 2130 0 0 {name=l229 lab=6m}
C {lab_pin.sym} 1060 2160 0 0 {name=l230 lab=ckb}
C {lab_pin.sym} 1100 2190 0 0 {name=l231 lab=6k1}
C {lab_pin.sym} 1100 2160 0 0 {name=l232 lab=vdd}
C {nfet.sym} 1440 2160 0 0 {name=N67 nfin=1}
C {lab_pin.sym} 1460 2130 0 0 {name=l233 lab=6m}
C {lab_pin.sym} 1420 2160 0 0 {name=l234 lab=ck}
C {lab_pin.sym} 1460 2190 0 0 {name=l235 lab=6k2}
C {lab_pin.sym} 1460 2160 0 0 {name=l236 lab=vss}
C {nfet.sym} 1800 2160 0 0 {name=N68 nfin=1}
C {lab_pin.sym} 1820 2130 0 0 {name=l237 lab=6k2}
C {lab_pin.sym} 1780 2160 0 0 {name=l238 lab=6mb}
C {lab_pin.sym} 1820 2190 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1820 2160 0 0 {name=l240 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=N69 nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l241 lab=q0b}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=ck}
C {lab_pin.sym} 20 2430 0 0 {name=l243 lab=6mb}
C {lab_pin.sym} 20 2400 0 0 {name=l244 lab=vss}
C {pfet.sym} 360 2400 0 0 {name=N610 nfin=2}
C {lab_pin.sym} 380 2370 0 0 {name=l245 lab=q0b}
C {lab_pin.sym} 340 2400 0 0 {name=l246 lab=ckb}
C {lab_pin.sym} 380 2430 0 0 {name=l247 lab=6mb}
C {lab_pin.sym} 380 2400 0 0 {name=l248 lab=vdd}
C {pfet.sym} 720 2400 0 0 {name=N611 nfin=2}
C {lab_pin.sym} 740 2370 0 0 {name=l249 lab=q0}
C {lab_pin.sym} 700 2400 0 0 {name=l250 lab=q0b}
C {lab_pin.sym} 740 2430 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 740 2400 0 0 {name=l252 lab=vdd}
T {2 fins: drives the next flop and two XOR gates} 760 2430 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2400 0 0 {name=N612 nfin=2}
C {lab_pin.sym} 1100 2370 0 0 {name=l253 lab=q0}
C {lab_pin.sym} 1060 2400 0 0 {name=l254 lab=q0b}
C {lab_pin.sym} 1100 2430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1100 2400 0 0 {name=l256 lab=vss}
C {pfet.sym} 1440 2400 0 0 {name=N613 nfin=1}
C {lab_pin.sym} 1460 2370 0 0 {name=l257 lab=6k3}
C {lab_pin.sym} 1420 2400 0 0 {name=l258 lab=q0}
C {lab_pin.sym} 1460 2430 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1460 2400 0 0 {name=l260 lab=vdd}
C {pfet.sym} 1800 2400 0 0 {name=N614 nfin=1}
C {lab_pin.sym} 1820 2370 0 0 {name=l261 lab=q0b}
C {lab_pin.sym} 1780 2400 0 0 {name=l262 lab=ck}
C {lab_pin.sym} 1820 2430 0 0 {name=l263 lab=6k3}
C {lab_pin.sym} 1820 2400 0 0 {name=l264 lab=vdd}
C {nfet.sym} 0 2640 0 0 {name=N615 nfin=1}
C {lab_pin.sym} 20 2610 0 0 {name=l265 lab=q0b}
C {lab_pin.sym} -20 2640 0 0 {name=l266 lab=ckb}
C {lab_pin.sym} 20 2670 0 0 {name=l267 lab=6k4}
C {lab_pin.sym} 20 2640 0 0 {name=l268 lab=vss}
C {nfet.sym} 360 2640 0 0 {name=N616 nfin=1}
C {lab_pin.sym} 380 2610 0 0 {name=l269 lab=6k4}
C {lab_pin.sym} 340 2640 0 0 {name=l270 lab=q0}
C {lab_pin.sym} 380 2670 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 380 2640 0 0 {name=l272 lab=vss}
C {nfet.sym} 720 2640 0 0 {name=N71 nfin=2}
C {lab_pin.sym} 740 2610 0 0 {name=l273 lab=s0}
C {lab_pin.sym} 700 2640 0 0 {name=l274 lab=i0}
C {lab_pin.sym} 740 2670 0 0 {name=l275 lab=7n1}
C {lab_pin.sym} 740 2640 0 0 {name=l276 lab=vss}
T {2 fins: settles well inside 2.5 ns} 760 2670 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2640 0 0 {name=N72 nfin=2}
C {lab_pin.sym} 1100 2610 0 0 {name=l277 lab=7n1}
C {lab_pin.sym} 1060 2640 0 0 {name=l278 lab=q0}
C {lab_pin.sym} 1100 2670 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1100 2640 0 0 {name=l280 lab=vss}
C {nfet.sym} 1440 2640 0 0 {name=N73 nfin=2}
C {lab_pin.sym} 1460 2610 0 0 {name=l281 lab=s0}
C {lab_pin.sym} 1420 2640 0 0 {name=l282 lab=i0b}
C {lab_pin.sym} 1460 2670 0 0 {name=l283 lab=7n2}
C {lab_pin.sym} 1460 2640 0 0 {name=l284 lab=vss}
C {nfet.sym} 1800 2640 0 0 {name=N74 nfin=2}
C {lab_pin.sym} 1820 2610 0 0 {name=l285 lab=7n2}
C {lab_pin.sym} 1780 2640 0 0 {name=l286 lab=q0b}
C {lab_pin.sym} 1820 2670 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1820 2640 0 0 {name=l288 lab=vss}
C {pfet.sym} 0 2880 0 0 {name=N75 nfin=2}
C {lab_pin.sym} 20 2850 0 0 {name=l289 lab=7u}
C {lab_pin.sym} -20 2880 0 0 {name=l290 lab=i0}
C {lab_pin.sym} 20 2910 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l292 lab=vdd}
C {pfet.sym} 360 2880 0 0 {name=N76 nfin=2}
C {lab_pin.sym} 380 2850 0 0 {name=l293 lab=7u}
C {lab_pin.sym} 340 2880 0 0 {name=l294 lab=q0}
C {lab_pin.sym} 380 2910 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 380 2880 0 0 {name=l296 lab=vdd}
C {pfet.sym} 720 2880 0 0 {name=N77 nfin=2}
C {lab_pin.sym} 740 2850 0 0 {name=l297 lab=s0}
C {lab_pin.sym} 700 2880 0 0 {name=l298 lab=i0b}
C {lab_pin.sym} 740 2910 0 0 {name=l299 lab=7u}
C {lab_pin.sym} 740 2880 0 0 {name=l300 lab=vdd}
C {pfet.sym} 1080 2880 0 0 {name=N78 nfin=2}
C {lab_pin.sym} 1100 2850 0 0 {name=l301 lab=s0}
C {lab_pin.sym} 1060 2880 0 0 {name=l302 lab=q0b}
C {lab_pin.sym} 1100 2910 0 0 {name=l303 lab=7u}
C {lab_pin.sym} 1100 2880 0 0 {name=l304 lab=vdd}
C {nfet.sym} 1440 2880 0 0 {name=N81 nfin=2}
C {lab_pin.sym} 1460 2850 0 0 {name=l305 lab=s1}
C {lab_pin.sym} 1420 2880 0 0 {name=l306 lab=i1}
C {lab_pin.sym} 1460 2910 0 0 {name=l307 lab=8n1}
C {lab_pin.sym} 1460 2880 0 0 {name=l308 lab=vss}
C {nfet.sym} 1800 2880 0 0 {name=N82 nfin=2}
C {lab_pin.sym} 1820 2850 0 0 {name=l309 lab=8n1}
C {lab_pin.sym} 1780 2880 0 0 {name=l310 lab=q1}
C {lab_pin.sym} 1820 2910 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1820 2880 0 0 {name=l312 lab=vss}
C {nfet.sym} 0 3120 0 0 {name=N83 nfin=2}
C {lab_pin.sym} 20 3090 0 0 {name=l313 lab=s1}
C {lab_pin.sym} -20 3120 0 0 {name=l314 lab=i1b}
C {lab_pin.sym} 20 3150 0 0 {name=l315 lab=8n2}
C {lab_pin.sym} 20 3120 0 0 {name=l316 lab=vss}
C {nfet.sym} 360 3120 0 0 {name=N84 nfin=2}
C {lab_pin.sym} 380 3090 0 0 {name=l317 lab=8n2}
C {lab_pin.sym} 340 3120 0 0 {name=l318 lab=q1b}
C {lab_pin.sym} 380 3150 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 380 3120 0 0 {name=l320 lab=vss}
C {pfet.sym} 720 3120 0 0 {name=N85 nfin=2}
C {lab_pin.sym} 740 3090 0 0 {name=l321 lab=8u}
C {lab_pin.sym} 700 3120 0 0 {name=l322 lab=i1}
C {lab_pin.sym} 740 3150 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 740 3120 0 0 {name=l324 lab=vdd}
C {pfet.sym} 1080 3120 0 0 {name=N86 nfin=2}
C {lab_pin.sym} 1100 3090 0 0 {name=l325 lab=8u}
C {lab_pin.sym} 1060 3120 0 0 {name=l326 lab=q1}
C {lab_pin.sym} 1100 3150 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1100 3120 0 0 {name=l328 lab=vdd}
C {pfet.sym} 1440 3120 0 0 {name=N87 nfin=2}
C {lab_pin.sym} 1460 3090 0 0 {name=l329 lab=s1}
C {lab_pin.sym} 1420 3120 0 0 {name=l330 lab=i1b}
C {lab_pin.sym} 1460 3150 0 0 {name=l331 lab=8u}
C {lab_pin.sym} 1460 3120 0 0 {name=l332 lab=vdd}
C {pfet.sym} 1800 3120 0 0 {name=N88 nfin=2}
C {lab_pin.sym} 1820 3090 0 0 {name=l333 lab=s1}
C {lab_pin.sym} 1780 3120 0 0 {name=l334 lab=q1b}
C {lab_pin.sym} 1820 3150 0 0 {name=l335 lab=8u}
C {lab_pin.sym} 1820 3120 0 0 {name=l336 lab=vdd}
C {pfet.sym} 0 3360 0 0 {name=N9p nfin=2}
C {lab_pin.sym} 20 3330 0 0 {name=l337 lab=s0b}
C {lab_pin.sym} -20 3360 0 0 {name=l338 lab=s0}
C {lab_pin.sym} 20 3390 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 20 3360 0 0 {name=l340 lab=vdd}
C {nfet.sym} 360 3360 0 0 {name=N9n nfin=2}
C {lab_pin.sym} 380 3330 0 0 {name=l341 lab=s0b}
C {lab_pin.sym} 340 3360 0 0 {name=l342 lab=s0}
C {lab_pin.sym} 380 3390 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 380 3360 0 0 {name=l344 lab=vss}
C {pfet.sym} 720 3360 0 0 {name=N10p nfin=2}
C {lab_pin.sym} 740 3330 0 0 {name=l345 lab=s1b}
C {lab_pin.sym} 700 3360 0 0 {name=l346 lab=s1}
C {lab_pin.sym} 740 3390 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 740 3360 0 0 {name=l348 lab=vdd}
C {nfet.sym} 1080 3360 0 0 {name=N10n nfin=2}
C {lab_pin.sym} 1100 3330 0 0 {name=l349 lab=s1b}
C {lab_pin.sym} 1060 3360 0 0 {name=l350 lab=s1}
C {lab_pin.sym} 1100 3390 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1100 3360 0 0 {name=l352 lab=vss}
C {nfet.sym} 1440 3360 0 0 {name=N111 nfin=2}
C {lab_pin.sym} 1460 3330 0 0 {name=l353 lab=pb}
C {lab_pin.sym} 1420 3360 0 0 {name=l354 lab=s0b}
C {lab_pin.sym} 1460 3390 0 0 {name=l355 lab=11n1}
C {lab_pin.sym} 1460 3360 0 0 {name=l356 lab=vss}
C {nfet.sym} 1800 3360 0 0 {name=N112 nfin=2}
C {lab_pin.sym} 1820 3330 0 0 {name=l357 lab=11n1}
C {lab_pin.sym} 1780 3360 0 0 {name=l358 lab=s1}
C {lab_pin.sym} 1820 3390 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1820 3360 0 0 {name=l360 lab=vss}
C {nfet.sym} 0 3600 0 0 {name=N113 nfin=2}
C {lab_pin.sym} 20 3570 0 0 {name=l361 lab=pb}
C {lab_pin.sym} -20 3600 0 0 {name=l362 lab=s0}
C {lab_pin.sym} 20 3630 0 0 {name=l363 lab=11n2}
C {lab_pin.sym} 20 3600 0 0 {name=l364 lab=vss}
C {nfet.sym} 360 3600 0 0 {name=N114 nfin=2}
C {lab_pin.sym} 380 3570 0 0 {name=l365 lab=11n2}
C {lab_pin.sym} 340 3600 0 0 {name=l366 lab=s1b}
C {lab_pin.sym} 380 3630 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 380 3600 0 0 {name=l368 lab=vss}
C {pfet.sym} 720 3600 0 0 {name=N115 nfin=2}
C {lab_pin.sym} 740 3570 0 0 {name=l369 lab=11u}
C {lab_pin.sym} 700 3600 0 0 {name=l370 lab=s0b}
C {lab_pin.sym} 740 3630 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 740 3600 0 0 {name=l372 lab=vdd}
C {pfet.sym} 1080 3600 0 0 {name=N116 nfin=2}
C {lab_pin.sym} 1100 3570 0 0 {name=l373 lab=11u}
C {lab_pin.sym} 1060 3600 0 0 {name=l374 lab=s1}
C {lab_pin.sym} 1100 3630 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 1100 3600 0 0 {name=l376 lab=vdd}
C {pfet.sym} 1440 3600 0 0 {name=N117 nfin=2}
C {lab_pin.sym} 1460 3570 0 0 {name=l377 lab=pb}
C {lab_pin.sym} 1420 3600 0 0 {name=l378 lab=s0}
C {lab_pin.sym} 1460 3630 0 0 {name=l379 lab=11u}
C {lab_pin.sym} 1460 3600 0 0 {name=l380 lab=vdd}
C {pfet.sym} 1800 3600 0 0 {name=N118 nfin=2}
C {lab_pin.sym} 1820 3570 0 0 {name=l381 lab=pb}
C {lab_pin.sym} 1780 3600 0 0 {name=l382 lab=s1b}
C {lab_pin.sym} 1820 3630 0 0 {name=l383 lab=11u}
C {lab_pin.sym} 1820 3600 0 0 {name=l384 lab=vdd}
C {nfet.sym} 0 3840 0 0 {name=N121 nfin=2}
C {lab_pin.sym} 20 3810 0 0 {name=l385 lab=x}
C {lab_pin.sym} -20 3840 0 0 {name=l386 lab=i0}
C {lab_pin.sym} 20 3870 0 0 {name=l387 lab=12n1}
C {lab_pin.sym} 20 3840 0 0 {name=l388 lab=vss}
C {nfet.sym} 360 3840 0 0 {name=N122 nfin=2}
C {lab_pin.sym} 380 3810 0 0 {name=l389 lab=12n1}
C {lab_pin.sym} 340 3840 0 0 {name=l390 lab=q1}
C {lab_pin.sym} 380 3870 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 380 3840 0 0 {name=l392 lab=vss}
C {nfet.sym} 720 3840 0 0 {name=N123 nfin=2}
C {lab_pin.sym} 740 3810 0 0 {name=l393 lab=x}
C {lab_pin.sym} 700 3840 0 0 {name=l394 lab=i0b}
C {lab_pin.sym} 740 3870 0 0 {name=l395 lab=12n2}
C {lab_pin.sym} 740 3840 0 0 {name=l396 lab=vss}
C {nfet.sym} 1080 3840 0 0 {name=N124 nfin=2}
C {lab_pin.sym} 1100 3810 0 0 {name=l397 lab=12n2}
C {lab_pin.sym} 1060 3840 0 0 {name=l398 lab=q1b}
C {lab_pin.sym} 1100 3870 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 1100 3840 0 0 {name=l400 lab=vss}
C {pfet.sym} 1440 3840 0 0 {name=N125 nfin=2}
C {lab_pin.sym} 1460 3810 0 0 {name=l401 lab=12u}
C {lab_pin.sym} 1420 3840 0 0 {name=l402 lab=i0}
C {lab_pin.sym} 1460 3870 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1460 3840 0 0 {name=l404 lab=vdd}
C {pfet.sym} 1800 3840 0 0 {name=N126 nfin=2}
C {lab_pin.sym} 1820 3810 0 0 {name=l405 lab=12u}
C {lab_pin.sym} 1780 3840 0 0 {name=l406 lab=q1}
C {lab_pin.sym} 1820 3870 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1820 3840 0 0 {name=l408 lab=vdd}
C {pfet.sym} 0 4080 0 0 {name=N127 nfin=2}
C {lab_pin.sym} 20 4050 0 0 {name=l409 lab=x}
C {lab_pin.sym} -20 4080 0 0 {name=l410 lab=i0b}
C {lab_pin.sym} 20 4110 0 0 {name=l411 lab=12u}
C {lab_pin.sym} 20 4080 0 0 {name=l412 lab=vdd}
C {pfet.sym} 360 4080 0 0 {name=N128 nfin=2}
C {lab_pin.sym} 380 4050 0 0 {name=l413 lab=x}
C {lab_pin.sym} 340 4080 0 0 {name=l414 lab=q1b}
C {lab_pin.sym} 380 4110 0 0 {name=l415 lab=12u}
C {lab_pin.sym} 380 4080 0 0 {name=l416 lab=vdd}
C {pfet.sym} 720 4080 0 0 {name=N13p nfin=2}
C {lab_pin.sym} 740 4050 0 0 {name=l417 lab=xb}
C {lab_pin.sym} 700 4080 0 0 {name=l418 lab=x}
C {lab_pin.sym} 740 4110 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 740 4080 0 0 {name=l420 lab=vdd}
C {nfet.sym} 1080 4080 0 0 {name=N13n nfin=2}
C {lab_pin.sym} 1100 4050 0 0 {name=l421 lab=xb}
C {lab_pin.sym} 1060 4080 0 0 {name=l422 lab=x}
C {lab_pin.sym} 1100 4110 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 1100 4080 0 0 {name=l424 lab=vss}
C {pfet.sym} 1440 4080 0 0 {name=N141 nfin=2}
C {lab_pin.sym} 1460 4050 0 0 {name=l425 lab=14x}
C {lab_pin.sym} 1420 4080 0 0 {name=l426 lab=pb}
C {lab_pin.sym} 1460 4110 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 1460 4080 0 0 {name=l428 lab=vdd}
T {2 fins: drives the logic's bridge input} 1480 4110 0 0 0.15 0.15 {}
C {pfet.sym} 1800 4080 0 0 {name=N142 nfin=2}
C {lab_pin.sym} 1820 4050 0 0 {name=l429 lab=up}
C {lab_pin.sym} 1780 4080 0 0 {name=l430 lab=xb}
C {lab_pin.sym} 1820 4110 0 0 {name=l431 lab=14x}
C {lab_pin.sym} 1820 4080 0 0 {name=l432 lab=vdd}
C {nfet.sym} 0 4320 0 0 {name=N143 nfin=2}
C {lab_pin.sym} 20 4290 0 0 {name=l433 lab=up}
C {lab_pin.sym} -20 4320 0 0 {name=l434 lab=pb}
C {lab_pin.sym} 20 4350 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 20 4320 0 0 {name=l436 lab=vss}
C {nfet.sym} 360 4320 0 0 {name=N144 nfin=2}
C {lab_pin.sym} 380 4290 0 0 {name=l437 lab=up}
C {lab_pin.sym} 340 4320 0 0 {name=l438 lab=xb}
C {lab_pin.sym} 380 4350 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 380 4320 0 0 {name=l440 lab=vss}
C {pfet.sym} 720 4320 0 0 {name=N151 nfin=2}
C {lab_pin.sym} 740 4290 0 0 {name=l441 lab=15x}
C {lab_pin.sym} 700 4320 0 0 {name=l442 lab=pb}
C {lab_pin.sym} 740 4350 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 740 4320 0 0 {name=l444 lab=vdd}
C {pfet.sym} 1080 4320 0 0 {name=N152 nfin=2}
C {lab_pin.sym} 1100 4290 0 0 {name=l445 lab=dn}
C {lab_pin.sym} 1060 4320 0 0 {name=l446 lab=x}
C {lab_pin.sym} 1100 4350 0 0 {name=l447 lab=15x}
C {lab_pin.sym} 1100 4320 0 0 {name=l448 lab=vdd}
C {nfet.sym} 1440 4320 0 0 {name=N153 nfin=2}
C {lab_pin.sym} 1460 4290 0 0 {name=l449 lab=dn}
C {lab_pin.sym} 1420 4320 0 0 {name=l450 lab=pb}
C {lab_pin.sym} 1460 4350 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 1460 4320 0 0 {name=l452 lab=vss}
C {nfet.sym} 1800 4320 0 0 {name=N154 nfin=2}
C {lab_pin.sym} 1820 4290 0 0 {name=l453 lab=dn}
C {lab_pin.sym} 1780 4320 0 0 {name=l454 lab=x}
C {lab_pin.sym} 1820 4350 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 1820 4320 0 0 {name=l456 lab=vss}
C {capa.sym} 0 4680 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 4650 0 0 {name=l457 lab=ckb}
C {lab_pin.sym} 0 4710 0 0 {name=l458 lab=vss}
C {capa.sym} 120 4680 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 4650 0 0 {name=l459 lab=ck}
C {lab_pin.sym} 120 4710 0 0 {name=l460 lab=vss}
C {capa.sym} 240 4680 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 4650 0 0 {name=l461 lab=3m}
C {lab_pin.sym} 240 4710 0 0 {name=l462 lab=vss}
C {capa.sym} 360 4680 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 4650 0 0 {name=l463 lab=3mb}
C {lab_pin.sym} 360 4710 0 0 {name=l464 lab=vss}
C {capa.sym} 480 4680 0 0 {name=C5 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 4650 0 0 {name=l465 lab=3k1}
C {lab_pin.sym} 480 4710 0 0 {name=l466 lab=vss}
C {capa.sym} 600 4680 0 0 {name=C6 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 4650 0 0 {name=l467 lab=3k2}
C {lab_pin.sym} 600 4710 0 0 {name=l468 lab=vss}
C {capa.sym} 720 4680 0 0 {name=C7 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 4650 0 0 {name=l469 lab=i1b}
C {lab_pin.sym} 720 4710 0 0 {name=l470 lab=vss}
C {capa.sym} 840 4680 0 0 {name=C8 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 840 4650 0 0 {name=l471 lab=i1}
C {lab_pin.sym} 840 4710 0 0 {name=l472 lab=vss}
C {capa.sym} 960 4680 0 0 {name=C9 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 960 4650 0 0 {name=l473 lab=3k3}
C {lab_pin.sym} 960 4710 0 0 {name=l474 lab=vss}
C {capa.sym} 1080 4680 0 0 {name=C10 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1080 4650 0 0 {name=l475 lab=3k4}
C {lab_pin.sym} 1080 4710 0 0 {name=l476 lab=vss}
C {capa.sym} 0 4800 0 0 {name=C11 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 4770 0 0 {name=l477 lab=4m}
C {lab_pin.sym} 0 4830 0 0 {name=l478 lab=vss}
C {capa.sym} 120 4800 0 0 {name=C12 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 4770 0 0 {name=l479 lab=4mb}
C {lab_pin.sym} 120 4830 0 0 {name=l480 lab=vss}
C {capa.sym} 240 4800 0 0 {name=C13 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 4770 0 0 {name=l481 lab=4k1}
C {lab_pin.sym} 240 4830 0 0 {name=l482 lab=vss}
C {capa.sym} 360 4800 0 0 {name=C14 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 4770 0 0 {name=l483 lab=4k2}
C {lab_pin.sym} 360 4830 0 0 {name=l484 lab=vss}
C {capa.sym} 480 4800 0 0 {name=C15 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 4770 0 0 {name=l485 lab=q1b}
C {lab_pin.sym} 480 4830 0 0 {name=l486 lab=vss}
C {capa.sym} 600 4800 0 0 {name=C16 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 4770 0 0 {name=l487 lab=q1}
C {lab_pin.sym} 600 4830 0 0 {name=l488 lab=vss}
C {capa.sym} 720 4800 0 0 {name=C17 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 4770 0 0 {name=l489 lab=4k3}
C {lab_pin.sym} 720 4830 0 0 {name=l490 lab=vss}
C {capa.sym} 840 4800 0 0 {name=C18 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 840 4770 0 0 {name=l491 lab=4k4}
C {lab_pin.sym} 840 4830 0 0 {name=l492 lab=vss}
C {capa.sym} 960 4800 0 0 {name=C19 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 960 4770 0 0 {name=l493 lab=5m}
C {lab_pin.sym} 960 4830 0 0 {name=l494 lab=vss}
C {capa.sym} 1080 4800 0 0 {name=C20 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1080 4770 0 0 {name=l495 lab=5mb}
C {lab_pin.sym} 1080 4830 0 0 {name=l496 lab=vss}
C {capa.sym} 0 4920 0 0 {name=C21 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 4890 0 0 {name=l497 lab=5k1}
C {lab_pin.sym} 0 4950 0 0 {name=l498 lab=vss}
C {capa.sym} 120 4920 0 0 {name=C22 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 4890 0 0 {name=l499 lab=5k2}
C {lab_pin.sym} 120 4950 0 0 {name=l500 lab=vss}
C {capa.sym} 240 4920 0 0 {name=C23 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 4890 0 0 {name=l501 lab=i0b}
C {lab_pin.sym} 240 4950 0 0 {name=l502 lab=vss}
C {capa.sym} 360 4920 0 0 {name=C24 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 4890 0 0 {name=l503 lab=i0}
C {lab_pin.sym} 360 4950 0 0 {name=l504 lab=vss}
C {capa.sym} 480 4920 0 0 {name=C25 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 4890 0 0 {name=l505 lab=5k3}
C {lab_pin.sym} 480 4950 0 0 {name=l506 lab=vss}
C {capa.sym} 600 4920 0 0 {name=C26 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 4890 0 0 {name=l507 lab=5k4}
C {lab_pin.sym} 600 4950 0 0 {name=l508 lab=vss}
C {capa.sym} 720 4920 0 0 {name=C27 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 4890 0 0 {name=l509 lab=6m}
C {lab_pin.sym} 720 4950 0 0 {name=l510 lab=vss}
C {capa.sym} 840 4920 0 0 {name=C28 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 840 4890 0 0 {name=l511 lab=6mb}
C {lab_pin.sym} 840 4950 0 0 {name=l512 lab=vss}
C {capa.sym} 960 4920 0 0 {name=C29 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 960 4890 0 0 {name=l513 lab=6k1}
C {lab_pin.sym} 960 4950 0 0 {name=l514 lab=vss}
C {capa.sym} 1080 4920 0 0 {name=C30 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1080 4890 0 0 {name=l515 lab=6k2}
C {lab_pin.sym} 1080 4950 0 0 {name=l516 lab=vss}
C {capa.sym} 0 5040 0 0 {name=C31 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 5010 0 0 {name=l517 lab=q0b}
C {lab_pin.sym} 0 5070 0 0 {name=l518 lab=vss}
C {capa.sym} 120 5040 0 0 {name=C32 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 5010 0 0 {name=l519 lab=q0}
C {lab_pin.sym} 120 5070 0 0 {name=l520 lab=vss}
C {capa.sym} 240 5040 0 0 {name=C33 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 5010 0 0 {name=l521 lab=6k3}
C {lab_pin.sym} 240 5070 0 0 {name=l522 lab=vss}
C {capa.sym} 360 5040 0 0 {name=C34 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 5010 0 0 {name=l523 lab=6k4}
C {lab_pin.sym} 360 5070 0 0 {name=l524 lab=vss}
C {capa.sym} 480 5040 0 0 {name=C35 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 5010 0 0 {name=l525 lab=s0}
C {lab_pin.sym} 480 5070 0 0 {name=l526 lab=vss}
C {capa.sym} 600 5040 0 0 {name=C36 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 5010 0 0 {name=l527 lab=7n1}
C {lab_pin.sym} 600 5070 0 0 {name=l528 lab=vss}
C {capa.sym} 720 5040 0 0 {name=C37 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 5010 0 0 {name=l529 lab=7n2}
C {lab_pin.sym} 720 5070 0 0 {name=l530 lab=vss}
C {capa.sym} 840 5040 0 0 {name=C38 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 840 5010 0 0 {name=l531 lab=7u}
C {lab_pin.sym} 840 5070 0 0 {name=l532 lab=vss}
C {capa.sym} 960 5040 0 0 {name=C39 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 960 5010 0 0 {name=l533 lab=s1}
C {lab_pin.sym} 960 5070 0 0 {name=l534 lab=vss}
C {capa.sym} 1080 5040 0 0 {name=C40 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1080 5010 0 0 {name=l535 lab=8n1}
C {lab_pin.sym} 1080 5070 0 0 {name=l536 lab=vss}
C {capa.sym} 0 5160 0 0 {name=C41 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 5130 0 0 {name=l537 lab=8n2}
C {lab_pin.sym} 0 5190 0 0 {name=l538 lab=vss}
C {capa.sym} 120 5160 0 0 {name=C42 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 5130 0 0 {name=l539 lab=8u}
C {lab_pin.sym} 120 5190 0 0 {name=l540 lab=vss}
C {capa.sym} 240 5160 0 0 {name=C43 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 5130 0 0 {name=l541 lab=s0b}
C {lab_pin.sym} 240 5190 0 0 {name=l542 lab=vss}
C {capa.sym} 360 5160 0 0 {name=C44 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 5130 0 0 {name=l543 lab=s1b}
C {lab_pin.sym} 360 5190 0 0 {name=l544 lab=vss}
C {capa.sym} 480 5160 0 0 {name=C45 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 5130 0 0 {name=l545 lab=pb}
C {lab_pin.sym} 480 5190 0 0 {name=l546 lab=vss}
C {capa.sym} 600 5160 0 0 {name=C46 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 5130 0 0 {name=l547 lab=11n1}
C {lab_pin.sym} 600 5190 0 0 {name=l548 lab=vss}
C {capa.sym} 720 5160 0 0 {name=C47 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 5130 0 0 {name=l549 lab=11n2}
C {lab_pin.sym} 720 5190 0 0 {name=l550 lab=vss}
C {capa.sym} 840 5160 0 0 {name=C48 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 840 5130 0 0 {name=l551 lab=11u}
C {lab_pin.sym} 840 5190 0 0 {name=l552 lab=vss}
C {capa.sym} 960 5160 0 0 {name=C49 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 960 5130 0 0 {name=l553 lab=x}
C {lab_pin.sym} 960 5190 0 0 {name=l554 lab=vss}
C {capa.sym} 1080 5160 0 0 {name=C50 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1080 5130 0 0 {name=l555 lab=12n1}
C {lab_pin.sym} 1080 5190 0 0 {name=l556 lab=vss}
C {capa.sym} 0 5280 0 0 {name=C51 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 5250 0 0 {name=l557 lab=12n2}
C {lab_pin.sym} 0 5310 0 0 {name=l558 lab=vss}
C {capa.sym} 120 5280 0 0 {name=C52 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 5250 0 0 {name=l559 lab=12u}
C {lab_pin.sym} 120 5310 0 0 {name=l560 lab=vss}
C {capa.sym} 240 5280 0 0 {name=C53 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 5250 0 0 {name=l561 lab=xb}
C {lab_pin.sym} 240 5310 0 0 {name=l562 lab=vss}
C {capa.sym} 360 5280 0 0 {name=C54 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 5250 0 0 {name=l563 lab=14x}
C {lab_pin.sym} 360 5310 0 0 {name=l564 lab=vss}
C {capa.sym} 480 5280 0 0 {name=C55 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 5250 0 0 {name=l565 lab=up}
C {lab_pin.sym} 480 5310 0 0 {name=l566 lab=vss}
C {capa.sym} 600 5280 0 0 {name=C56 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 5250 0 0 {name=l567 lab=15x}
C {lab_pin.sym} 600 5310 0 0 {name=l568 lab=vss}
C {capa.sym} 720 5280 0 0 {name=C57 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 5250 0 0 {name=l569 lab=dn}
C {lab_pin.sym} 720 5310 0 0 {name=l570 lab=vss}
T {Rotational frequency detector: pb = not(i0 xor q0 xor i1 xor q1), x = i0 xor q1} -400 -700 0 0 0.25 0.25 {}
T {up = p and x, dn = p and not x} -400 -730 0 0 0.25 0.25 {}
T {Unmarked devices: 2 fins for logic and pass gates, 1 fin for keepers} -400 -760 0 0 0.25 0.25 {}
