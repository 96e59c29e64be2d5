v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=coarse3}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=coarse2}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=coarse1}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=coarse0}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=fine8}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=fine7}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=fine6}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=fine5}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=fine4}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=fine3}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=fine2}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=fine1}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=fine0}
C {opin.sym} -400 -320 0 0 {name=p15 lab=dco_fb}
C {opin.sym} -400 -300 0 0 {name=p16 lab=dco_dl}
C {iopin.sym} -400 -280 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p18 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=N1 nfin=330}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=ring3}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=ring1}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {pfet.sym} 120 -100 0 0 {name=N2 nfin=4}
C {lab_pin.sym} 100 -100 0 0 {name=l5 lab=en}
C {lab_pin.sym} 140 -130 0 0 {name=l6 lab=ring1}
C {lab_pin.sym} 140 -70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 140 -100 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=N3 nfin=660}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=ring3}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=ring1}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 0 100 0 0 {name=N4 nfin=660}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 70 0 0 {name=l14 lab=stack}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
C {capa.sym} 240 0 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 -30 0 0 {name=l17 lab=stack}
C {lab_pin.sym} 240 30 0 0 {name=l18 lab=vss}
T {330 fins: 5 mW ring power at 6.4 GHz, tt (jitter); NAND stack doubled} -200 -160 0 0 0 0.2 0.2 {}
T {4 fins: holds ring1 high with en low} 140 -160 0 0 0 0.2 0.2 {}
C {pfet.sym} 400 -100 0 0 {name=N5 nfin=330}
C {lab_pin.sym} 380 -100 0 0 {name=l19 lab=ring1}
C {lab_pin.sym} 420 -130 0 0 {name=l20 lab=ring2}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l22 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N6 nfin=330}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=ring1}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=ring2}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=vss}
C {pfet.sym} 600 -100 0 0 {name=N7 nfin=330}
C {lab_pin.sym} 580 -100 0 0 {name=l27 lab=ring2}
C {lab_pin.sym} 620 -130 0 0 {name=l28 lab=ring3}
C {lab_pin.sym} 620 -70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l30 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N8 nfin=330}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=ring2}
C {lab_pin.sym} 620 -30 0 0 {name=l32 lab=ring3}
C {lab_pin.sym} 620 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=vss}
T {330 fins: same drive as the NAND stage} 400 -160 0 0 0 0.2 0.2 {}
C {pfet.sym} 900 -100 0 0 {name=N9 nfin=12}
C {lab_pin.sym} 880 -100 0 0 {name=l35 lab=ring1}
C {lab_pin.sym} 920 -130 0 0 {name=l36 lab=fb_mid}
C {lab_pin.sym} 920 -70 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l38 lab=vdd}
C {nfet.sym} 900 0 0 0 {name=N10 nfin=12}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=ring1}
C {lab_pin.sym} 920 -30 0 0 {name=l40 lab=fb_mid}
C {lab_pin.sym} 920 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l42 lab=vss}
C {pfet.sym} 1020 -100 0 0 {name=N11 nfin=6}
C {lab_pin.sym} 1000 -100 0 0 {name=l43 lab=fb_mid}
C {lab_pin.sym} 1040 -130 0 0 {name=l44 lab=dco_fb}
C {lab_pin.sym} 1040 -70 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1040 -100 0 0 {name=l46 lab=vdd}
C {nfet.sym} 1020 0 0 0 {name=N12 nfin=6}
C {lab_pin.sym} 1000 0 0 0 {name=l47 lab=fb_mid}
C {lab_pin.sym} 1040 -30 0 0 {name=l48 lab=dco_fb}
C {lab_pin.sym} 1040 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=l50 lab=vss}
C {capa.sym} 960 100 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 960 70 0 0 {name=l51 lab=fb_mid}
C {lab_pin.sym} 960 130 0 0 {name=l52 lab=vss}
C {capa.sym} 1080 100 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1080 70 0 0 {name=l53 lab=dco_fb}
C {lab_pin.sym} 1080 130 0 0 {name=l54 lab=vss}
C {pfet.sym} 1200 -100 0 0 {name=N13 nfin=12}
C {lab_pin.sym} 1180 -100 0 0 {name=l55 lab=ring2}
C {lab_pin.sym} 1220 -130 0 0 {name=l56 lab=dl_mid}
C {lab_pin.sym} 1220 -70 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l58 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N14 nfin=12}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=ring2}
C {lab_pin.sym} 1220 -30 0 0 {name=l60 lab=dl_mid}
C {lab_pin.sym} 1220 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l62 lab=vss}
C {pfet.sym} 1320 -100 0 0 {name=N15 nfin=32}
C {lab_pin.sym} 1300 -100 0 0 {name=l63 lab=dl_mid}
C {lab_pin.sym} 1340 -130 0 0 {name=l64 lab=dco_dl}
C {lab_pin.sym} 1340 -70 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1340 -100 0 0 {name=l66 lab=vdd}
C {nfet.sym} 1320 0 0 0 {name=N16 nfin=32}
C {lab_pin.sym} 1300 0 0 0 {name=l67 lab=dl_mid}
C {lab_pin.sym} 1340 -30 0 0 {name=l68 lab=dco_dl}
C {lab_pin.sym} 1340 30 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l70 lab=vss}
C {capa.sym} 1260 100 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1260 70 0 0 {name=l71 lab=dl_mid}
C {lab_pin.sym} 1260 130 0 0 {name=l72 lab=vss}
C {capa.sym} 1380 100 0 0 {name=C5 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1380 70 0 0 {name=l73 lab=dco_dl}
C {lab_pin.sym} 1380 130 0 0 {name=l74 lab=vss}
T {12 fins: about 1 fF on the ring; 6 fins on dco_fb: about 10 ps into the divider's 3-fin clock buffer,} 900 -160 0 0 0 0.2 0.2 {}
T {since a 32-fin stage gave sub-ps edges there; 32 fins on dco_dl: the line's input, replica and strobe} 900 -190 0 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=C6 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=l75 lab=ring1}
C {lab_pin.sym} 1600 30 0 0 {name=l76 lab=vss}
C {capa.sym} 1600 200 0 0 {name=C7 value="\{2.5e-13*cap_scale\}"}
C {lab_pin.sym} 1600 170 0 0 {name=l77 lab=ring1}
C {lab_pin.sym} 1600 230 0 0 {name=l78 lab=vss}
C {capa.sym} 1720 0 0 0 {name=C8 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1720 -30 0 0 {name=l79 lab=ring2}
C {lab_pin.sym} 1720 30 0 0 {name=l80 lab=vss}
C {capa.sym} 1720 200 0 0 {name=C9 value="\{2.5e-13*cap_scale\}"}
C {lab_pin.sym} 1720 170 0 0 {name=l81 lab=ring2}
C {lab_pin.sym} 1720 230 0 0 {name=l82 lab=vss}
C {capa.sym} 1840 0 0 0 {name=C10 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1840 -30 0 0 {name=l83 lab=ring3}
C {lab_pin.sym} 1840 30 0 0 {name=l84 lab=vss}
C {capa.sym} 1840 200 0 0 {name=C11 value="\{2.5e-13*cap_scale\}"}
C {lab_pin.sym} 1840 170 0 0 {name=l85 lab=ring3}
C {lab_pin.sym} 1840 230 0 0 {name=l86 lab=vss}
T {fixed 250 fF: sets fmax and the power at 6.4 GHz} 1600 -60 0 0 0 0.2 0.2 {}
T {coarse0: 91.53 fF over 1.55 fF off load steps 90 fF; 124 fins for 4 ps on} -200 340 0 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=C12 value="\{91.525e-15*cap_scale\}"}
C {lab_pin.sym} 0 370 0 0 {name=l87 lab=ring1}
C {lab_pin.sym} 0 430 0 0 {name=l88 lab=sw1_coarse0}
C {nfet.sym} 100 460 0 0 {name=N17 nfin=124}
C {lab_pin.sym} 80 460 0 0 {name=l89 lab=coarse0}
C {lab_pin.sym} 120 430 0 0 {name=l90 lab=sw1_coarse0}
C {lab_pin.sym} 120 490 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 120 460 0 0 {name=l92 lab=vss}
C {capa.sym} 250 400 0 0 {name=C13 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 370 0 0 {name=l93 lab=sw1_coarse0}
C {lab_pin.sym} 250 430 0 0 {name=l94 lab=vss}
C {capa.sym} 400 400 0 0 {name=C14 value="\{91.525e-15*cap_scale\}"}
C {lab_pin.sym} 400 370 0 0 {name=l95 lab=ring2}
C {lab_pin.sym} 400 430 0 0 {name=l96 lab=sw2_coarse0}
C {nfet.sym} 500 460 0 0 {name=N18 nfin=124}
C {lab_pin.sym} 480 460 0 0 {name=l97 lab=coarse0}
C {lab_pin.sym} 520 430 0 0 {name=l98 lab=sw2_coarse0}
C {lab_pin.sym} 520 490 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 520 460 0 0 {name=l100 lab=vss}
C {capa.sym} 650 400 0 0 {name=C15 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 370 0 0 {name=l101 lab=sw2_coarse0}
C {lab_pin.sym} 650 430 0 0 {name=l102 lab=vss}
C {capa.sym} 800 400 0 0 {name=C16 value="\{91.525e-15*cap_scale\}"}
C {lab_pin.sym} 800 370 0 0 {name=l103 lab=ring3}
C {lab_pin.sym} 800 430 0 0 {name=l104 lab=sw3_coarse0}
C {nfet.sym} 900 460 0 0 {name=N19 nfin=124}
C {lab_pin.sym} 880 460 0 0 {name=l105 lab=coarse0}
C {lab_pin.sym} 920 430 0 0 {name=l106 lab=sw3_coarse0}
C {lab_pin.sym} 920 490 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 460 0 0 {name=l108 lab=vss}
C {capa.sym} 1050 400 0 0 {name=C17 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 370 0 0 {name=l109 lab=sw3_coarse0}
C {lab_pin.sym} 1050 430 0 0 {name=l110 lab=vss}
T {coarse1: 182.9 fF over 2.96 fF off load steps 180 fF; 249 fins for 4 ps on} -200 540 0 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=C18 value="\{182.92e-15*cap_scale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l111 lab=ring1}
C {lab_pin.sym} 0 630 0 0 {name=l112 lab=sw1_coarse1}
C {nfet.sym} 100 660 0 0 {name=N20 nfin=249}
C {lab_pin.sym} 80 660 0 0 {name=l113 lab=coarse1}
C {lab_pin.sym} 120 630 0 0 {name=l114 lab=sw1_coarse1}
C {lab_pin.sym} 120 690 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 120 660 0 0 {name=l116 lab=vss}
C {capa.sym} 250 600 0 0 {name=C19 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 570 0 0 {name=l117 lab=sw1_coarse1}
C {lab_pin.sym} 250 630 0 0 {name=l118 lab=vss}
C {capa.sym} 400 600 0 0 {name=C20 value="\{182.92e-15*cap_scale\}"}
C {lab_pin.sym} 400 570 0 0 {name=l119 lab=ring2}
C {lab_pin.sym} 400 630 0 0 {name=l120 lab=sw2_coarse1}
C {nfet.sym} 500 660 0 0 {name=N21 nfin=249}
C {lab_pin.sym} 480 660 0 0 {name=l121 lab=coarse1}
C {lab_pin.sym} 520 630 0 0 {name=l122 lab=sw2_coarse1}
C {lab_pin.sym} 520 690 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 520 660 0 0 {name=l124 lab=vss}
C {capa.sym} 650 600 0 0 {name=C21 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 570 0 0 {name=l125 lab=sw2_coarse1}
C {lab_pin.sym} 650 630 0 0 {name=l126 lab=vss}
C {capa.sym} 800 600 0 0 {name=C22 value="\{182.92e-15*cap_scale\}"}
C {lab_pin.sym} 800 570 0 0 {name=l127 lab=ring3}
C {lab_pin.sym} 800 630 0 0 {name=l128 lab=sw3_coarse1}
C {nfet.sym} 900 660 0 0 {name=N22 nfin=249}
C {lab_pin.sym} 880 660 0 0 {name=l129 lab=coarse1}
C {lab_pin.sym} 920 630 0 0 {name=l130 lab=sw3_coarse1}
C {lab_pin.sym} 920 690 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 920 660 0 0 {name=l132 lab=vss}
C {capa.sym} 1050 600 0 0 {name=C23 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 570 0 0 {name=l133 lab=sw3_coarse1}
C {lab_pin.sym} 1050 630 0 0 {name=l134 lab=vss}
T {coarse2: 365.7 fF over 5.77 fF off load steps 360 fF; 497 fins for 4 ps on} -200 740 0 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=C24 value="\{365.68e-15*cap_scale\}"}
C {lab_pin.sym} 0 770 0 0 {name=l135 lab=ring1}
C {lab_pin.sym} 0 830 0 0 {name=l136 lab=sw1_coarse2}
C {nfet.sym} 100 860 0 0 {name=N23 nfin=497}
C {lab_pin.sym} 80 860 0 0 {name=l137 lab=coarse2}
C {lab_pin.sym} 120 830 0 0 {name=l138 lab=sw1_coarse2}
C {lab_pin.sym} 120 890 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 120 860 0 0 {name=l140 lab=vss}
C {capa.sym} 250 800 0 0 {name=C25 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 770 0 0 {name=l141 lab=sw1_coarse2}
C {lab_pin.sym} 250 830 0 0 {name=l142 lab=vss}
C {capa.sym} 400 800 0 0 {name=C26 value="\{365.68e-15*cap_scale\}"}
C {lab_pin.sym} 400 770 0 0 {name=l143 lab=ring2}
C {lab_pin.sym} 400 830 0 0 {name=l144 lab=sw2_coarse2}
C {nfet.sym} 500 860 0 0 {name=N24 nfin=497}
C {lab_pin.sym} 480 860 0 0 {name=l145 lab=coarse2}
C {lab_pin.sym} 520 830 0 0 {name=l146 lab=sw2_coarse2}
C {lab_pin.sym} 520 890 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 520 860 0 0 {name=l148 lab=vss}
C {capa.sym} 650 800 0 0 {name=C27 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 770 0 0 {name=l149 lab=sw2_coarse2}
C {lab_pin.sym} 650 830 0 0 {name=l150 lab=vss}
C {capa.sym} 800 800 0 0 {name=C28 value="\{365.68e-15*cap_scale\}"}
C {lab_pin.sym} 800 770 0 0 {name=l151 lab=ring3}
C {lab_pin.sym} 800 830 0 0 {name=l152 lab=sw3_coarse2}
C {nfet.sym} 900 860 0 0 {name=N25 nfin=497}
C {lab_pin.sym} 880 860 0 0 {name=l153 lab=coarse2}
C {lab_pin.sym} 920 830 0 0 {name=l154 lab=sw3_coarse2}
C {lab_pin.sym} 920 890 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 920 860 0 0 {name=l156 lab=vss}
C {capa.sym} 1050 800 0 0 {name=C29 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 770 0 0 {name=l157 lab=sw3_coarse2}
C {lab_pin.sym} 1050 830 0 0 {name=l158 lab=vss}
T {coarse3: 731.2 fF over 11.4 fF off load steps 720 fF; 994 fins for 4 ps on} -200 940 0 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C30 value="\{731.21e-15*cap_scale\}"}
C {lab_pin.sym} 0 970 0 0 {name=l159 lab=ring1}
C {lab_pin.sym} 0 1030 0 0 {name=l160 lab=sw1_coarse3}
C {nfet.sym} 100 1060 0 0 {name=N26 nfin=994}
C {lab_pin.sym} 80 1060 0 0 {name=l161 lab=coarse3}
C {lab_pin.sym} 120 1030 0 0 {name=l162 lab=sw1_coarse3}
C {lab_pin.sym} 120 1090 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 120 1060 0 0 {name=l164 lab=vss}
C {capa.sym} 250 1000 0 0 {name=C31 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 970 0 0 {name=l165 lab=sw1_coarse3}
C {lab_pin.sym} 250 1030 0 0 {name=l166 lab=vss}
C {capa.sym} 400 1000 0 0 {name=C32 value="\{731.21e-15*cap_scale\}"}
C {lab_pin.sym} 400 970 0 0 {name=l167 lab=ring2}
C {lab_pin.sym} 400 1030 0 0 {name=l168 lab=sw2_coarse3}
C {nfet.sym} 500 1060 0 0 {name=N27 nfin=994}
C {lab_pin.sym} 480 1060 0 0 {name=l169 lab=coarse3}
C {lab_pin.sym} 520 1030 0 0 {name=l170 lab=sw2_coarse3}
C {lab_pin.sym} 520 1090 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 520 1060 0 0 {name=l172 lab=vss}
C {capa.sym} 650 1000 0 0 {name=C33 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 970 0 0 {name=l173 lab=sw2_coarse3}
C {lab_pin.sym} 650 1030 0 0 {name=l174 lab=vss}
C {capa.sym} 800 1000 0 0 {name=C34 value="\{731.21e-15*cap_scale\}"}
C {lab_pin.sym} 800 970 0 0 {name=l175 lab=ring3}
C {lab_pin.sym} 800 1030 0 0 {name=l176 lab=sw3_coarse3}
C {nfet.sym} 900 1060 0 0 {name=N28 nfin=994}
C {lab_pin.sym} 880 1060 0 0 {name=l177 lab=coarse3}
C {lab_pin.sym} 920 1030 0 0 {name=l178 lab=sw3_coarse3}
C {lab_pin.sym} 920 1090 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 920 1060 0 0 {name=l180 lab=vss}
C {capa.sym} 1050 1000 0 0 {name=C35 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 970 0 0 {name=l181 lab=sw3_coarse3}
C {lab_pin.sym} 1050 1030 0 0 {name=l182 lab=vss}
T {fine0: 0.4718 fF over 0.161 fF off load steps 0.3516 fF; 1 fin, the minimum} -200 1140 0 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=C36 value="\{0.47176e-15*cap_scale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l183 lab=ring1}
C {lab_pin.sym} 0 1230 0 0 {name=l184 lab=sw1_fine0}
C {nfet.sym} 100 1260 0 0 {name=N29 nfin=1}
C {lab_pin.sym} 80 1260 0 0 {name=l185 lab=fine0}
C {lab_pin.sym} 120 1230 0 0 {name=l186 lab=sw1_fine0}
C {lab_pin.sym} 120 1290 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 120 1260 0 0 {name=l188 lab=vss}
C {capa.sym} 250 1200 0 0 {name=C37 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 1170 0 0 {name=l189 lab=sw1_fine0}
C {lab_pin.sym} 250 1230 0 0 {name=l190 lab=vss}
C {capa.sym} 400 1200 0 0 {name=C38 value="\{0.47176e-15*cap_scale\}"}
C {lab_pin.sym} 400 1170 0 0 {name=l191 lab=ring2}
C {lab_pin.sym} 400 1230 0 0 {name=l192 lab=sw2_fine0}
C {nfet.sym} 500 1260 0 0 {name=N30 nfin=1}
C {lab_pin.sym} 480 1260 0 0 {name=l193 lab=fine0}
C {lab_pin.sym} 520 1230 0 0 {name=l194 lab=sw2_fine0}
C {lab_pin.sym} 520 1290 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 520 1260 0 0 {name=l196 lab=vss}
C {capa.sym} 650 1200 0 0 {name=C39 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 1170 0 0 {name=l197 lab=sw2_fine0}
C {lab_pin.sym} 650 1230 0 0 {name=l198 lab=vss}
C {capa.sym} 800 1200 0 0 {name=C40 value="\{0.47176e-15*cap_scale\}"}
C {lab_pin.sym} 800 1170 0 0 {name=l199 lab=ring3}
C {lab_pin.sym} 800 1230 0 0 {name=l200 lab=sw3_fine0}
C {nfet.sym} 900 1260 0 0 {name=N31 nfin=1}
C {lab_pin.sym} 880 1260 0 0 {name=l201 lab=fine0}
C {lab_pin.sym} 920 1230 0 0 {name=l202 lab=sw3_fine0}
C {lab_pin.sym} 920 1290 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 920 1260 0 0 {name=l204 lab=vss}
C {capa.sym} 1050 1200 0 0 {name=C41 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 1170 0 0 {name=l205 lab=sw3_fine0}
C {lab_pin.sym} 1050 1230 0 0 {name=l206 lab=vss}
T {fine1: 0.8384 fF over 0.161 fF off load steps 0.7031 fF; 1 fin, the minimum} -200 1340 0 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=C42 value="\{0.8384e-15*cap_scale\}"}
C {lab_pin.sym} 0 1370 0 0 {name=l207 lab=ring1}
C {lab_pin.sym} 0 1430 0 0 {name=l208 lab=sw1_fine1}
C {nfet.sym} 100 1460 0 0 {name=N32 nfin=1}
C {lab_pin.sym} 80 1460 0 0 {name=l209 lab=fine1}
C {lab_pin.sym} 120 1430 0 0 {name=l210 lab=sw1_fine1}
C {lab_pin.sym} 120 1490 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 120 1460 0 0 {name=l212 lab=vss}
C {capa.sym} 250 1400 0 0 {name=C43 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 1370 0 0 {name=l213 lab=sw1_fine1}
C {lab_pin.sym} 250 1430 0 0 {name=l214 lab=vss}
C {capa.sym} 400 1400 0 0 {name=C44 value="\{0.8384e-15*cap_scale\}"}
C {lab_pin.sym} 400 1370 0 0 {name=l215 lab=ring2}
C {lab_pin.sym} 400 1430 0 0 {name=l216 lab=sw2_fine1}
C {nfet.sym} 500 1460 0 0 {name=N33 nfin=1}
C {lab_pin.sym} 480 1460 0 0 {name=l217 lab=fine1}
C {lab_pin.sym} 520 1430 0 0 {name=l218 lab=sw2_fine1}
C {lab_pin.sym} 520 1490 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 520 1460 0 0 {name=l220 lab=vss}
C {capa.sym} 650 1400 0 0 {name=C45 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 1370 0 0 {name=l221 lab=sw2_fine1}
C {lab_pin.sym} 650 1430 0 0 {name=l222 lab=vss}
C {capa.sym} 800 1400 0 0 {name=C46 value="\{0.8384e-15*cap_scale\}"}
C {lab_pin.sym} 800 1370 0 0 {name=l223 lab=ring3}
C {lab_pin.sym} 800 1430 0 0 {name=l224 lab=sw3_fine1}
C {nfet.sym} 900 1460 0 0 {name=N34 nfin=1}
C {lab_pin.sym} 880 1460 0 0 {name=l225 lab=fine1}
C {lab_pin.sym} 920 1430 0 0 {name=l226 lab=sw3_fine1}
C {lab_pin.sym} 920 1490 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 920 1460 0 0 {name=l228 lab=vss}
C {capa.sym} 1050 1400 0 0 {name=C47 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 1370 0 0 {name=l229 lab=sw3_fine1}
C {lab_pin.sym} 1050 1430 0 0 {name=l230 lab=vss}
T {fine2: 1.562 fF over 0.173 fF off load steps 1.406 fF; 2 fins for 4 ps on} -200 1540 0 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=C48 value="\{1.5617e-15*cap_scale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l231 lab=ring1}
C {lab_pin.sym} 0 1630 0 0 {name=l232 lab=sw1_fine2}
C {nfet.sym} 100 1660 0 0 {name=N35 nfin=2}
C {lab_pin.sym} 80 1660 0 0 {name=l233 lab=fine2}
C {lab_pin.sym} 120 1630 0 0 {name=l234 lab=sw1_fine2}
C {lab_pin.sym} 120 1690 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 120 1660 0 0 {name=l236 lab=vss}
C {capa.sym} 250 1600 0 0 {name=C49 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 1570 0 0 {name=l237 lab=sw1_fine2}
C {lab_pin.sym} 250 1630 0 0 {name=l238 lab=vss}
C {capa.sym} 400 1600 0 0 {name=C50 value="\{1.5617e-15*cap_scale\}"}
C {lab_pin.sym} 400 1570 0 0 {name=l239 lab=ring2}
C {lab_pin.sym} 400 1630 0 0 {name=l240 lab=sw2_fine2}
C {nfet.sym} 500 1660 0 0 {name=N36 nfin=2}
C {lab_pin.sym} 480 1660 0 0 {name=l241 lab=fine2}
C {lab_pin.sym} 520 1630 0 0 {name=l242 lab=sw2_fine2}
C {lab_pin.sym} 520 1690 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 520 1660 0 0 {name=l244 lab=vss}
C {capa.sym} 650 1600 0 0 {name=C51 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 1570 0 0 {name=l245 lab=sw2_fine2}
C {lab_pin.sym} 650 1630 0 0 {name=l246 lab=vss}
C {capa.sym} 800 1600 0 0 {name=C52 value="\{1.5617e-15*cap_scale\}"}
C {lab_pin.sym} 800 1570 0 0 {name=l247 lab=ring3}
C {lab_pin.sym} 800 1630 0 0 {name=l248 lab=sw3_fine2}
C {nfet.sym} 900 1660 0 0 {name=N37 nfin=2}
C {lab_pin.sym} 880 1660 0 0 {name=l249 lab=fine2}
C {lab_pin.sym} 920 1630 0 0 {name=l250 lab=sw3_fine2}
C {lab_pin.sym} 920 1690 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 920 1660 0 0 {name=l252 lab=vss}
C {capa.sym} 1050 1600 0 0 {name=C53 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 1570 0 0 {name=l253 lab=sw3_fine2}
C {lab_pin.sym} 1050 1630 0 0 {name=l254 lab=vss}
T {fine3: 2.996 fF over 0.195 fF off load steps 2.812 fF; 4 fins for 4 ps on} -200 1740 0 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=C54 value="\{2.9958e-15*cap_scale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l255 lab=ring1}
C {lab_pin.sym} 0 1830 0 0 {name=l256 lab=sw1_fine3}
C {nfet.sym} 100 1860 0 0 {name=N38 nfin=4}
C {lab_pin.sym} 80 1860 0 0 {name=l257 lab=fine3}
C {lab_pin.sym} 120 1830 0 0 {name=l258 lab=sw1_fine3}
C {lab_pin.sym} 120 1890 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 120 1860 0 0 {name=l260 lab=vss}
C {capa.sym} 250 1800 0 0 {name=C55 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 1770 0 0 {name=l261 lab=sw1_fine3}
C {lab_pin.sym} 250 1830 0 0 {name=l262 lab=vss}
C {capa.sym} 400 1800 0 0 {name=C56 value="\{2.9958e-15*cap_scale\}"}
C {lab_pin.sym} 400 1770 0 0 {name=l263 lab=ring2}
C {lab_pin.sym} 400 1830 0 0 {name=l264 lab=sw2_fine3}
C {nfet.sym} 500 1860 0 0 {name=N39 nfin=4}
C {lab_pin.sym} 480 1860 0 0 {name=l265 lab=fine3}
C {lab_pin.sym} 520 1830 0 0 {name=l266 lab=sw2_fine3}
C {lab_pin.sym} 520 1890 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 520 1860 0 0 {name=l268 lab=vss}
C {capa.sym} 650 1800 0 0 {name=C57 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 1770 0 0 {name=l269 lab=sw2_fine3}
C {lab_pin.sym} 650 1830 0 0 {name=l270 lab=vss}
C {capa.sym} 800 1800 0 0 {name=C58 value="\{2.9958e-15*cap_scale\}"}
C {lab_pin.sym} 800 1770 0 0 {name=l271 lab=ring3}
C {lab_pin.sym} 800 1830 0 0 {name=l272 lab=sw3_fine3}
C {nfet.sym} 900 1860 0 0 {name=N40 nfin=4}
C {lab_pin.sym} 880 1860 0 0 {name=l273 lab=fine3}
C {lab_pin.sym} 920 1830 0 0 {name=l274 lab=sw3_fine3}
C {lab_pin.sym} 920 1890 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 920 1860 0 0 {name=l276 lab=vss}
C {capa.sym} 1050 1800 0 0 {name=C59 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 1770 0 0 {name=l277 lab=sw3_fine3}
C {lab_pin.sym} 1050 1830 0 0 {name=l278 lab=vss}
T {fine4: 5.856 fF over 0.24 fF off load steps 5.625 fF; 8 fins for 4 ps on} -200 1940 0 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=C60 value="\{5.8559e-15*cap_scale\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l279 lab=ring1}
C {lab_pin.sym} 0 2030 0 0 {name=l280 lab=sw1_fine4}
C {nfet.sym} 100 2060 0 0 {name=N41 nfin=8}
C {lab_pin.sym} 80 2060 0 0 {name=l281 lab=fine4}
C {lab_pin.sym} 120 2030 0 0 {name=l282 lab=sw1_fine4}
C {lab_pin.sym} 120 2090 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 120 2060 0 0 {name=l284 lab=vss}
C {capa.sym} 250 2000 0 0 {name=C61 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 1970 0 0 {name=l285 lab=sw1_fine4}
C {lab_pin.sym} 250 2030 0 0 {name=l286 lab=vss}
C {capa.sym} 400 2000 0 0 {name=C62 value="\{5.8559e-15*cap_scale\}"}
C {lab_pin.sym} 400 1970 0 0 {name=l287 lab=ring2}
C {lab_pin.sym} 400 2030 0 0 {name=l288 lab=sw2_fine4}
C {nfet.sym} 500 2060 0 0 {name=N42 nfin=8}
C {lab_pin.sym} 480 2060 0 0 {name=l289 lab=fine4}
C {lab_pin.sym} 520 2030 0 0 {name=l290 lab=sw2_fine4}
C {lab_pin.sym} 520 2090 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 520 2060 0 0 {name=l292 lab=vss}
C {capa.sym} 650 2000 0 0 {name=C63 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 1970 0 0 {name=l293 lab=sw2_fine4}
C {lab_pin.sym} 650 2030 0 0 {name=l294 lab=vss}
C {capa.sym} 800 2000 0 0 {name=C64 value="\{5.8559e-15*cap_scale\}"}
C {lab_pin.sym} 800 1970 0 0 {name=l295 lab=ring3}
C {lab_pin.sym} 800 2030 0 0 {name=l296 lab=sw3_fine4}
C {nfet.sym} 900 2060 0 0 {name=N43 nfin=8}
C {lab_pin.sym} 880 2060 0 0 {name=l297 lab=fine4}
C {lab_pin.sym} 920 2030 0 0 {name=l298 lab=sw3_fine4}
C {lab_pin.sym} 920 2090 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 920 2060 0 0 {name=l300 lab=vss}
C {capa.sym} 1050 2000 0 0 {name=C65 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 1970 0 0 {name=l301 lab=sw3_fine4}
C {lab_pin.sym} 1050 2030 0 0 {name=l302 lab=vss}
T {fine5: 11.57 fF over 0.331 fF off load steps 11.25 fF; 16 fins for 4 ps on} -200 2140 0 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=C66 value="\{11.572e-15*cap_scale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l303 lab=ring1}
C {lab_pin.sym} 0 2230 0 0 {name=l304 lab=sw1_fine5}
C {nfet.sym} 100 2260 0 0 {name=N44 nfin=16}
C {lab_pin.sym} 80 2260 0 0 {name=l305 lab=fine5}
C {lab_pin.sym} 120 2230 0 0 {name=l306 lab=sw1_fine5}
C {lab_pin.sym} 120 2290 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 120 2260 0 0 {name=l308 lab=vss}
C {capa.sym} 250 2200 0 0 {name=C67 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 2170 0 0 {name=l309 lab=sw1_fine5}
C {lab_pin.sym} 250 2230 0 0 {name=l310 lab=vss}
C {capa.sym} 400 2200 0 0 {name=C68 value="\{11.572e-15*cap_scale\}"}
C {lab_pin.sym} 400 2170 0 0 {name=l311 lab=ring2}
C {lab_pin.sym} 400 2230 0 0 {name=l312 lab=sw2_fine5}
C {nfet.sym} 500 2260 0 0 {name=N45 nfin=16}
C {lab_pin.sym} 480 2260 0 0 {name=l313 lab=fine5}
C {lab_pin.sym} 520 2230 0 0 {name=l314 lab=sw2_fine5}
C {lab_pin.sym} 520 2290 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 520 2260 0 0 {name=l316 lab=vss}
C {capa.sym} 650 2200 0 0 {name=C69 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 2170 0 0 {name=l317 lab=sw2_fine5}
C {lab_pin.sym} 650 2230 0 0 {name=l318 lab=vss}
C {capa.sym} 800 2200 0 0 {name=C70 value="\{11.572e-15*cap_scale\}"}
C {lab_pin.sym} 800 2170 0 0 {name=l319 lab=ring3}
C {lab_pin.sym} 800 2230 0 0 {name=l320 lab=sw3_fine5}
C {nfet.sym} 900 2260 0 0 {name=N46 nfin=16}
C {lab_pin.sym} 880 2260 0 0 {name=l321 lab=fine5}
C {lab_pin.sym} 920 2230 0 0 {name=l322 lab=sw3_fine5}
C {lab_pin.sym} 920 2290 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 920 2260 0 0 {name=l324 lab=vss}
C {capa.sym} 1050 2200 0 0 {name=C71 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 2170 0 0 {name=l325 lab=sw3_fine5}
C {lab_pin.sym} 1050 2230 0 0 {name=l326 lab=vss}
T {fine6: 22.99 fF over 0.5 fF off load steps 22.5 fF; 31 fins for 4 ps on} -200 2340 0 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=C72 value="\{22.99e-15*cap_scale\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l327 lab=ring1}
C {lab_pin.sym} 0 2430 0 0 {name=l328 lab=sw1_fine6}
C {nfet.sym} 100 2460 0 0 {name=N47 nfin=31}
C {lab_pin.sym} 80 2460 0 0 {name=l329 lab=fine6}
C {lab_pin.sym} 120 2430 0 0 {name=l330 lab=sw1_fine6}
C {lab_pin.sym} 120 2490 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 120 2460 0 0 {name=l332 lab=vss}
C {capa.sym} 250 2400 0 0 {name=C73 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 2370 0 0 {name=l333 lab=sw1_fine6}
C {lab_pin.sym} 250 2430 0 0 {name=l334 lab=vss}
C {capa.sym} 400 2400 0 0 {name=C74 value="\{22.99e-15*cap_scale\}"}
C {lab_pin.sym} 400 2370 0 0 {name=l335 lab=ring2}
C {lab_pin.sym} 400 2430 0 0 {name=l336 lab=sw2_fine6}
C {nfet.sym} 500 2460 0 0 {name=N48 nfin=31}
C {lab_pin.sym} 480 2460 0 0 {name=l337 lab=fine6}
C {lab_pin.sym} 520 2430 0 0 {name=l338 lab=sw2_fine6}
C {lab_pin.sym} 520 2490 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 520 2460 0 0 {name=l340 lab=vss}
C {capa.sym} 650 2400 0 0 {name=C75 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 2370 0 0 {name=l341 lab=sw2_fine6}
C {lab_pin.sym} 650 2430 0 0 {name=l342 lab=vss}
C {capa.sym} 800 2400 0 0 {name=C76 value="\{22.99e-15*cap_scale\}"}
C {lab_pin.sym} 800 2370 0 0 {name=l343 lab=ring3}
C {lab_pin.sym} 800 2430 0 0 {name=l344 lab=sw3_fine6}
C {nfet.sym} 900 2460 0 0 {name=N49 nfin=31}
C {lab_pin.sym} 880 2460 0 0 {name=l345 lab=fine6}
C {lab_pin.sym} 920 2430 0 0 {name=l346 lab=sw3_fine6}
C {lab_pin.sym} 920 2490 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 920 2460 0 0 {name=l348 lab=vss}
C {capa.sym} 1050 2400 0 0 {name=C77 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 2370 0 0 {name=l349 lab=sw3_fine6}
C {lab_pin.sym} 1050 2430 0 0 {name=l350 lab=vss}
T {fine7: 45.84 fF over 0.851 fF off load steps 45 fF; 62 fins for 4 ps on} -200 2540 0 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=C78 value="\{45.835e-15*cap_scale\}"}
C {lab_pin.sym} 0 2570 0 0 {name=l351 lab=ring1}
C {lab_pin.sym} 0 2630 0 0 {name=l352 lab=sw1_fine7}
C {nfet.sym} 100 2660 0 0 {name=N50 nfin=62}
C {lab_pin.sym} 80 2660 0 0 {name=l353 lab=fine7}
C {lab_pin.sym} 120 2630 0 0 {name=l354 lab=sw1_fine7}
C {lab_pin.sym} 120 2690 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 120 2660 0 0 {name=l356 lab=vss}
C {capa.sym} 250 2600 0 0 {name=C79 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 2570 0 0 {name=l357 lab=sw1_fine7}
C {lab_pin.sym} 250 2630 0 0 {name=l358 lab=vss}
C {capa.sym} 400 2600 0 0 {name=C80 value="\{45.835e-15*cap_scale\}"}
C {lab_pin.sym} 400 2570 0 0 {name=l359 lab=ring2}
C {lab_pin.sym} 400 2630 0 0 {name=l360 lab=sw2_fine7}
C {nfet.sym} 500 2660 0 0 {name=N51 nfin=62}
C {lab_pin.sym} 480 2660 0 0 {name=l361 lab=fine7}
C {lab_pin.sym} 520 2630 0 0 {name=l362 lab=sw2_fine7}
C {lab_pin.sym} 520 2690 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 520 2660 0 0 {name=l364 lab=vss}
C {capa.sym} 650 2600 0 0 {name=C81 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 2570 0 0 {name=l365 lab=sw2_fine7}
C {lab_pin.sym} 650 2630 0 0 {name=l366 lab=vss}
C {capa.sym} 800 2600 0 0 {name=C82 value="\{45.835e-15*cap_scale\}"}
C {lab_pin.sym} 800 2570 0 0 {name=l367 lab=ring3}
C {lab_pin.sym} 800 2630 0 0 {name=l368 lab=sw3_fine7}
C {nfet.sym} 900 2660 0 0 {name=N52 nfin=62}
C {lab_pin.sym} 880 2660 0 0 {name=l369 lab=fine7}
C {lab_pin.sym} 920 2630 0 0 {name=l370 lab=sw3_fine7}
C {lab_pin.sym} 920 2690 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 920 2660 0 0 {name=l372 lab=vss}
C {capa.sym} 1050 2600 0 0 {name=C83 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 2570 0 0 {name=l373 lab=sw3_fine7}
C {lab_pin.sym} 1050 2630 0 0 {name=l374 lab=vss}
T {fine8: 91.53 fF over 1.55 fF off load steps 90 fF; 124 fins for 4 ps on} -200 2740 0 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=C84 value="\{91.525e-15*cap_scale\}"}
C {lab_pin.sym} 0 2770 0 0 {name=l375 lab=ring1}
C {lab_pin.sym} 0 2830 0 0 {name=l376 lab=sw1_fine8}
C {nfet.sym} 100 2860 0 0 {name=N53 nfin=124}
C {lab_pin.sym} 80 2860 0 0 {name=l377 lab=fine8}
C {lab_pin.sym} 120 2830 0 0 {name=l378 lab=sw1_fine8}
C {lab_pin.sym} 120 2890 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 120 2860 0 0 {name=l380 lab=vss}
C {capa.sym} 250 2800 0 0 {name=C85 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 250 2770 0 0 {name=l381 lab=sw1_fine8}
C {lab_pin.sym} 250 2830 0 0 {name=l382 lab=vss}
C {capa.sym} 400 2800 0 0 {name=C86 value="\{91.525e-15*cap_scale\}"}
C {lab_pin.sym} 400 2770 0 0 {name=l383 lab=ring2}
C {lab_pin.sym} 400 2830 0 0 {name=l384 lab=sw2_fine8}
C {nfet.sym} 500 2860 0 0 {name=N54 nfin=124}
C {lab_pin.sym} 480 2860 0 0 {name=l385 lab=fine8}
C {lab_pin.sym} 520 2830 0 0 {name=l386 lab=sw2_fine8}
C {lab_pin.sym} 520 2890 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 520 2860 0 0 {name=l388 lab=vss}
C {capa.sym} 650 2800 0 0 {name=C87 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 650 2770 0 0 {name=l389 lab=sw2_fine8}
C {lab_pin.sym} 650 2830 0 0 {name=l390 lab=vss}
C {capa.sym} 800 2800 0 0 {name=C88 value="\{91.525e-15*cap_scale\}"}
C {lab_pin.sym} 800 2770 0 0 {name=l391 lab=ring3}
C {lab_pin.sym} 800 2830 0 0 {name=l392 lab=sw3_fine8}
C {nfet.sym} 900 2860 0 0 {name=N55 nfin=124}
C {lab_pin.sym} 880 2860 0 0 {name=l393 lab=fine8}
C {lab_pin.sym} 920 2830 0 0 {name=l394 lab=sw3_fine8}
C {lab_pin.sym} 920 2890 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 920 2860 0 0 {name=l396 lab=vss}
C {capa.sym} 1050 2800 0 0 {name=C89 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 1050 2770 0 0 {name=l397 lab=sw3_fine8}
C {lab_pin.sym} 1050 2830 0 0 {name=l398 lab=vss}
T {Off switch nodes are held near vdd, so they never swing below ground. Keepers: a 1-fin pfet, on while the unit is off, in series with a resistor} 1300 210 0 0 0 0.2 0.2 {}
T {that leaves it just strong enough to hold the node within 200 mV of vdd against the off switch's leakage at ff and 125 C (6.9 nA a fin), so the} 1300 240 0 0 0 0.2 0.2 {}
T {swing keeps 0.18 V clear of ground. Each keeper loads its ring node, so it is as weak as that allows: at 70 mV the 255 to 256 carry lost 0.7 LSB.} 1300 270 0 0 0 0.2 0.2 {}
T {The kit draws only 20 nm gates. Bleeders on fine0 to fine4: a 1-fin keeper would be an AC ground for these units and cancel most of their step.} 1300 300 0 0 0 0.2 0.2 {}
T {coarse0 keepers 1 fin + 270 kOhm: 191 mV under vdd at 0.86 uA} 1300 340 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 460 0 0 {name=N56 nfin=1}
C {lab_pin.sym} 1280 460 0 0 {name=l399 lab=coarse0}
C {lab_pin.sym} 1320 430 0 0 {name=l400 lab=kp1_coarse0}
C {lab_pin.sym} 1320 490 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1320 460 0 0 {name=l402 lab=vdd}
C {res.sym} 1450 460 0 0 {name=R1 value="\{270e3*res_scale\}"}
C {lab_pin.sym} 1450 430 0 0 {name=l403 lab=kp1_coarse0}
C {lab_pin.sym} 1450 490 0 0 {name=l404 lab=sw1_coarse0}
C {pfet.sym} 1700 460 0 0 {name=N57 nfin=1}
C {lab_pin.sym} 1680 460 0 0 {name=l405 lab=coarse0}
C {lab_pin.sym} 1720 430 0 0 {name=l406 lab=kp2_coarse0}
C {lab_pin.sym} 1720 490 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1720 460 0 0 {name=l408 lab=vdd}
C {res.sym} 1850 460 0 0 {name=R2 value="\{270e3*res_scale\}"}
C {lab_pin.sym} 1850 430 0 0 {name=l409 lab=kp2_coarse0}
C {lab_pin.sym} 1850 490 0 0 {name=l410 lab=sw2_coarse0}
C {pfet.sym} 2100 460 0 0 {name=N58 nfin=1}
C {lab_pin.sym} 2080 460 0 0 {name=l411 lab=coarse0}
C {lab_pin.sym} 2120 430 0 0 {name=l412 lab=kp3_coarse0}
C {lab_pin.sym} 2120 490 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 2120 460 0 0 {name=l414 lab=vdd}
C {res.sym} 2250 460 0 0 {name=R3 value="\{270e3*res_scale\}"}
C {lab_pin.sym} 2250 430 0 0 {name=l415 lab=kp3_coarse0}
C {lab_pin.sym} 2250 490 0 0 {name=l416 lab=sw3_coarse0}
T {coarse1 keepers 1 fin + 130 kOhm: 190 mV under vdd at 1.7 uA} 1300 540 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 660 0 0 {name=N59 nfin=1}
C {lab_pin.sym} 1280 660 0 0 {name=l417 lab=coarse1}
C {lab_pin.sym} 1320 630 0 0 {name=l418 lab=kp1_coarse1}
C {lab_pin.sym} 1320 690 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 1320 660 0 0 {name=l420 lab=vdd}
C {res.sym} 1450 660 0 0 {name=R4 value="\{130e3*res_scale\}"}
C {lab_pin.sym} 1450 630 0 0 {name=l421 lab=kp1_coarse1}
C {lab_pin.sym} 1450 690 0 0 {name=l422 lab=sw1_coarse1}
C {pfet.sym} 1700 660 0 0 {name=N60 nfin=1}
C {lab_pin.sym} 1680 660 0 0 {name=l423 lab=coarse1}
C {lab_pin.sym} 1720 630 0 0 {name=l424 lab=kp2_coarse1}
C {lab_pin.sym} 1720 690 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 1720 660 0 0 {name=l426 lab=vdd}
C {res.sym} 1850 660 0 0 {name=R5 value="\{130e3*res_scale\}"}
C {lab_pin.sym} 1850 630 0 0 {name=l427 lab=kp2_coarse1}
C {lab_pin.sym} 1850 690 0 0 {name=l428 lab=sw2_coarse1}
C {pfet.sym} 2100 660 0 0 {name=N61 nfin=1}
C {lab_pin.sym} 2080 660 0 0 {name=l429 lab=coarse1}
C {lab_pin.sym} 2120 630 0 0 {name=l430 lab=kp3_coarse1}
C {lab_pin.sym} 2120 690 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 2120 660 0 0 {name=l432 lab=vdd}
C {res.sym} 2250 660 0 0 {name=R6 value="\{130e3*res_scale\}"}
C {lab_pin.sym} 2250 630 0 0 {name=l433 lab=kp3_coarse1}
C {lab_pin.sym} 2250 690 0 0 {name=l434 lab=sw3_coarse1}
T {coarse2 keepers 1 fin + 62 kOhm: 193 mV under vdd at 3.4 uA} 1300 740 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 860 0 0 {name=N62 nfin=1}
C {lab_pin.sym} 1280 860 0 0 {name=l435 lab=coarse2}
C {lab_pin.sym} 1320 830 0 0 {name=l436 lab=kp1_coarse2}
C {lab_pin.sym} 1320 890 0 0 {name=l437 lab=vdd}
C {lab_pin.sym} 1320 860 0 0 {name=l438 lab=vdd}
C {res.sym} 1450 860 0 0 {name=R7 value="\{62e3*res_scale\}"}
C {lab_pin.sym} 1450 830 0 0 {name=l439 lab=kp1_coarse2}
C {lab_pin.sym} 1450 890 0 0 {name=l440 lab=sw1_coarse2}
C {pfet.sym} 1700 860 0 0 {name=N63 nfin=1}
C {lab_pin.sym} 1680 860 0 0 {name=l441 lab=coarse2}
C {lab_pin.sym} 1720 830 0 0 {name=l442 lab=kp2_coarse2}
C {lab_pin.sym} 1720 890 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 1720 860 0 0 {name=l444 lab=vdd}
C {res.sym} 1850 860 0 0 {name=R8 value="\{62e3*res_scale\}"}
C {lab_pin.sym} 1850 830 0 0 {name=l445 lab=kp2_coarse2}
C {lab_pin.sym} 1850 890 0 0 {name=l446 lab=sw2_coarse2}
C {pfet.sym} 2100 860 0 0 {name=N64 nfin=1}
C {lab_pin.sym} 2080 860 0 0 {name=l447 lab=coarse2}
C {lab_pin.sym} 2120 830 0 0 {name=l448 lab=kp3_coarse2}
C {lab_pin.sym} 2120 890 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 2120 860 0 0 {name=l450 lab=vdd}
C {res.sym} 2250 860 0 0 {name=R9 value="\{62e3*res_scale\}"}
C {lab_pin.sym} 2250 830 0 0 {name=l451 lab=kp3_coarse2}
C {lab_pin.sym} 2250 890 0 0 {name=l452 lab=sw3_coarse2}
T {coarse3 keepers 1 fin + 27 kOhm: 193 mV under vdd at 6.9 uA} 1300 940 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1060 0 0 {name=N65 nfin=1}
C {lab_pin.sym} 1280 1060 0 0 {name=l453 lab=coarse3}
C {lab_pin.sym} 1320 1030 0 0 {name=l454 lab=kp1_coarse3}
C {lab_pin.sym} 1320 1090 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1320 1060 0 0 {name=l456 lab=vdd}
C {res.sym} 1450 1060 0 0 {name=R10 value="\{27e3*res_scale\}"}
C {lab_pin.sym} 1450 1030 0 0 {name=l457 lab=kp1_coarse3}
C {lab_pin.sym} 1450 1090 0 0 {name=l458 lab=sw1_coarse3}
C {pfet.sym} 1700 1060 0 0 {name=N66 nfin=1}
C {lab_pin.sym} 1680 1060 0 0 {name=l459 lab=coarse3}
C {lab_pin.sym} 1720 1030 0 0 {name=l460 lab=kp2_coarse3}
C {lab_pin.sym} 1720 1090 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 1720 1060 0 0 {name=l462 lab=vdd}
C {res.sym} 1850 1060 0 0 {name=R11 value="\{27e3*res_scale\}"}
C {lab_pin.sym} 1850 1030 0 0 {name=l463 lab=kp2_coarse3}
C {lab_pin.sym} 1850 1090 0 0 {name=l464 lab=sw2_coarse3}
C {pfet.sym} 2100 1060 0 0 {name=N67 nfin=1}
C {lab_pin.sym} 2080 1060 0 0 {name=l465 lab=coarse3}
C {lab_pin.sym} 2120 1030 0 0 {name=l466 lab=kp3_coarse3}
C {lab_pin.sym} 2120 1090 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 2120 1060 0 0 {name=l468 lab=vdd}
C {res.sym} 2250 1060 0 0 {name=R12 value="\{27e3*res_scale\}"}
C {lab_pin.sym} 2250 1030 0 0 {name=l469 lab=kp3_coarse3}
C {lab_pin.sym} 2250 1090 0 0 {name=l470 lab=sw3_coarse3}
T {fine0 bleeders 820 kOhm: 0.52 ns with the unit, settles inside a reference cycle} 1300 1140 0 0 0 0.2 0.2 {}
C {res.sym} 1300 1260 0 0 {name=R13 value="\{820e3*res_scale\}"}
C {lab_pin.sym} 1300 1230 0 0 {name=l471 lab=vdd}
C {lab_pin.sym} 1300 1290 0 0 {name=l472 lab=sw1_fine0}
C {res.sym} 1700 1260 0 0 {name=R14 value="\{820e3*res_scale\}"}
C {lab_pin.sym} 1700 1230 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 1700 1290 0 0 {name=l474 lab=sw2_fine0}
C {res.sym} 2100 1260 0 0 {name=R15 value="\{820e3*res_scale\}"}
C {lab_pin.sym} 2100 1230 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 2100 1290 0 0 {name=l476 lab=sw3_fine0}
T {fine1 bleeders 680 kOhm: 0.68 ns, 0.02 LSB of step lost at 2.5 GHz} 1300 1340 0 0 0 0.2 0.2 {}
C {res.sym} 1300 1460 0 0 {name=R16 value="\{680e3*res_scale\}"}
C {lab_pin.sym} 1300 1430 0 0 {name=l477 lab=vdd}
C {lab_pin.sym} 1300 1490 0 0 {name=l478 lab=sw1_fine1}
C {res.sym} 1700 1460 0 0 {name=R17 value="\{680e3*res_scale\}"}
C {lab_pin.sym} 1700 1430 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 1700 1490 0 0 {name=l480 lab=sw2_fine1}
C {res.sym} 2100 1460 0 0 {name=R18 value="\{680e3*res_scale\}"}
C {lab_pin.sym} 2100 1430 0 0 {name=l481 lab=vdd}
C {lab_pin.sym} 2100 1490 0 0 {name=l482 lab=sw3_fine1}
T {fine2 bleeders 510 kOhm: 0.88 ns, 0.02 LSB of step lost at 2.5 GHz} 1300 1540 0 0 0 0.2 0.2 {}
C {res.sym} 1300 1660 0 0 {name=R19 value="\{510e3*res_scale\}"}
C {lab_pin.sym} 1300 1630 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 1300 1690 0 0 {name=l484 lab=sw1_fine2}
C {res.sym} 1700 1660 0 0 {name=R20 value="\{510e3*res_scale\}"}
C {lab_pin.sym} 1700 1630 0 0 {name=l485 lab=vdd}
C {lab_pin.sym} 1700 1690 0 0 {name=l486 lab=sw2_fine2}
C {res.sym} 2100 1660 0 0 {name=R21 value="\{510e3*res_scale\}"}
C {lab_pin.sym} 2100 1630 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 2100 1690 0 0 {name=l488 lab=sw3_fine2}
T {fine3 bleeders 390 kOhm: 1.2 ns, 0.02 LSB of step lost at 2.5 GHz} 1300 1740 0 0 0 0.2 0.2 {}
C {res.sym} 1300 1860 0 0 {name=R22 value="\{390e3*res_scale\}"}
C {lab_pin.sym} 1300 1830 0 0 {name=l489 lab=vdd}
C {lab_pin.sym} 1300 1890 0 0 {name=l490 lab=sw1_fine3}
C {res.sym} 1700 1860 0 0 {name=R23 value="\{390e3*res_scale\}"}
C {lab_pin.sym} 1700 1830 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 1700 1890 0 0 {name=l492 lab=sw2_fine3}
C {res.sym} 2100 1860 0 0 {name=R24 value="\{390e3*res_scale\}"}
C {lab_pin.sym} 2100 1830 0 0 {name=l493 lab=vdd}
C {lab_pin.sym} 2100 1890 0 0 {name=l494 lab=sw3_fine3}
T {fine4 bleeders 300 kOhm: 1.8 ns, 0.02 LSB of step lost; 240 kOhm at ff} 1300 1940 0 0 0 0.2 0.2 {}
C {res.sym} 1300 2060 0 0 {name=R25 value="\{300e3*res_scale\}"}
C {lab_pin.sym} 1300 2030 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 1300 2090 0 0 {name=l496 lab=sw1_fine4}
C {res.sym} 1700 2060 0 0 {name=R26 value="\{300e3*res_scale\}"}
C {lab_pin.sym} 1700 2030 0 0 {name=l497 lab=vdd}
C {lab_pin.sym} 1700 2090 0 0 {name=l498 lab=sw2_fine4}
C {res.sym} 2100 2060 0 0 {name=R27 value="\{300e3*res_scale\}"}
C {lab_pin.sym} 2100 2030 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 2100 2090 0 0 {name=l500 lab=sw3_fine4}
T {fine5 keepers 1 fin + 2.2 MOhm: 194 mV under vdd at 0.11 uA} 1300 2140 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2260 0 0 {name=N68 nfin=1}
C {lab_pin.sym} 1280 2260 0 0 {name=l501 lab=fine5}
C {lab_pin.sym} 1320 2230 0 0 {name=l502 lab=kp1_fine5}
C {lab_pin.sym} 1320 2290 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 1320 2260 0 0 {name=l504 lab=vdd}
C {res.sym} 1450 2260 0 0 {name=R28 value="\{2.2e6*res_scale\}"}
C {lab_pin.sym} 1450 2230 0 0 {name=l505 lab=kp1_fine5}
C {lab_pin.sym} 1450 2290 0 0 {name=l506 lab=sw1_fine5}
C {pfet.sym} 1700 2260 0 0 {name=N69 nfin=1}
C {lab_pin.sym} 1680 2260 0 0 {name=l507 lab=fine5}
C {lab_pin.sym} 1720 2230 0 0 {name=l508 lab=kp2_fine5}
C {lab_pin.sym} 1720 2290 0 0 {name=l509 lab=vdd}
C {lab_pin.sym} 1720 2260 0 0 {name=l510 lab=vdd}
C {res.sym} 1850 2260 0 0 {name=R29 value="\{2.2e6*res_scale\}"}
C {lab_pin.sym} 1850 2230 0 0 {name=l511 lab=kp2_fine5}
C {lab_pin.sym} 1850 2290 0 0 {name=l512 lab=sw2_fine5}
C {pfet.sym} 2100 2260 0 0 {name=N70 nfin=1}
C {lab_pin.sym} 2080 2260 0 0 {name=l513 lab=fine5}
C {lab_pin.sym} 2120 2230 0 0 {name=l514 lab=kp3_fine5}
C {lab_pin.sym} 2120 2290 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 2120 2260 0 0 {name=l516 lab=vdd}
C {res.sym} 2250 2260 0 0 {name=R30 value="\{2.2e6*res_scale\}"}
C {lab_pin.sym} 2250 2230 0 0 {name=l517 lab=kp3_fine5}
C {lab_pin.sym} 2250 2290 0 0 {name=l518 lab=sw3_fine5}
T {fine6 keepers 1 fin + 1.1 MOhm: 190 mV under vdd at 0.21 uA} 1300 2340 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2460 0 0 {name=N71 nfin=1}
C {lab_pin.sym} 1280 2460 0 0 {name=l519 lab=fine6}
C {lab_pin.sym} 1320 2430 0 0 {name=l520 lab=kp1_fine6}
C {lab_pin.sym} 1320 2490 0 0 {name=l521 lab=vdd}
C {lab_pin.sym} 1320 2460 0 0 {name=l522 lab=vdd}
C {res.sym} 1450 2460 0 0 {name=R31 value="\{1.1e6*res_scale\}"}
C {lab_pin.sym} 1450 2430 0 0 {name=l523 lab=kp1_fine6}
C {lab_pin.sym} 1450 2490 0 0 {name=l524 lab=sw1_fine6}
C {pfet.sym} 1700 2460 0 0 {name=N72 nfin=1}
C {lab_pin.sym} 1680 2460 0 0 {name=l525 lab=fine6}
C {lab_pin.sym} 1720 2430 0 0 {name=l526 lab=kp2_fine6}
C {lab_pin.sym} 1720 2490 0 0 {name=l527 lab=vdd}
C {lab_pin.sym} 1720 2460 0 0 {name=l528 lab=vdd}
C {res.sym} 1850 2460 0 0 {name=R32 value="\{1.1e6*res_scale\}"}
C {lab_pin.sym} 1850 2430 0 0 {name=l529 lab=kp2_fine6}
C {lab_pin.sym} 1850 2490 0 0 {name=l530 lab=sw2_fine6}
C {pfet.sym} 2100 2460 0 0 {name=N73 nfin=1}
C {lab_pin.sym} 2080 2460 0 0 {name=l531 lab=fine6}
C {lab_pin.sym} 2120 2430 0 0 {name=l532 lab=kp3_fine6}
C {lab_pin.sym} 2120 2490 0 0 {name=l533 lab=vdd}
C {lab_pin.sym} 2120 2460 0 0 {name=l534 lab=vdd}
C {res.sym} 2250 2460 0 0 {name=R33 value="\{1.1e6*res_scale\}"}
C {lab_pin.sym} 2250 2430 0 0 {name=l535 lab=kp3_fine6}
C {lab_pin.sym} 2250 2490 0 0 {name=l536 lab=sw3_fine6}
T {fine7 keepers 1 fin + 560 kOhm: 195 mV under vdd at 0.43 uA} 1300 2540 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2660 0 0 {name=N74 nfin=1}
C {lab_pin.sym} 1280 2660 0 0 {name=l537 lab=fine7}
C {lab_pin.sym} 1320 2630 0 0 {name=l538 lab=kp1_fine7}
C {lab_pin.sym} 1320 2690 0 0 {name=l539 lab=vdd}
C {lab_pin.sym} 1320 2660 0 0 {name=l540 lab=vdd}
C {res.sym} 1450 2660 0 0 {name=R34 value="\{560e3*res_scale\}"}
C {lab_pin.sym} 1450 2630 0 0 {name=l541 lab=kp1_fine7}
C {lab_pin.sym} 1450 2690 0 0 {name=l542 lab=sw1_fine7}
C {pfet.sym} 1700 2660 0 0 {name=N75 nfin=1}
C {lab_pin.sym} 1680 2660 0 0 {name=l543 lab=fine7}
C {lab_pin.sym} 1720 2630 0 0 {name=l544 lab=kp2_fine7}
C {lab_pin.sym} 1720 2690 0 0 {name=l545 lab=vdd}
C {lab_pin.sym} 1720 2660 0 0 {name=l546 lab=vdd}
C {res.sym} 1850 2660 0 0 {name=R35 value="\{560e3*res_scale\}"}
C {lab_pin.sym} 1850 2630 0 0 {name=l547 lab=kp2_fine7}
C {lab_pin.sym} 1850 2690 0 0 {name=l548 lab=sw2_fine7}
C {pfet.sym} 2100 2660 0 0 {name=N76 nfin=1}
C {lab_pin.sym} 2080 2660 0 0 {name=l549 lab=fine7}
C {lab_pin.sym} 2120 2630 0 0 {name=l550 lab=kp3_fine7}
C {lab_pin.sym} 2120 2690 0 0 {name=l551 lab=vdd}
C {lab_pin.sym} 2120 2660 0 0 {name=l552 lab=vdd}
C {res.sym} 2250 2660 0 0 {name=R36 value="\{560e3*res_scale\}"}
C {lab_pin.sym} 2250 2630 0 0 {name=l553 lab=kp3_fine7}
C {lab_pin.sym} 2250 2690 0 0 {name=l554 lab=sw3_fine7}
T {fine8 keepers 1 fin + 270 kOhm: 191 mV under vdd at 0.86 uA} 1300 2740 0 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2860 0 0 {name=N77 nfin=1}
C {lab_pin.sym} 1280 2860 0 0 {name=l555 lab=fine8}
C {lab_pin.sym} 1320 2830 0 0 {name=l556 lab=kp1_fine8}
C {lab_pin.sym} 1320 2890 0 0 {name=l557 lab=vdd}
C {lab_pin.sym} 1320 2860 0 0 {name=l558 lab=vdd}
C {res.sym} 1450 2860 0 0 {name=R37 value="\{270e3*res_scale\}"}
C {lab_pin.sym} 1450 2830 0 0 {name=l559 lab=kp1_fine8}
C {lab_pin.sym} 1450 2890 0 0 {name=l560 lab=sw1_fine8}
C {pfet.sym} 1700 2860 0 0 {name=N78 nfin=1}
C {lab_pin.sym} 1680 2860 0 0 {name=l561 lab=fine8}
C {lab_pin.sym} 1720 2830 0 0 {name=l562 lab=kp2_fine8}
C {lab_pin.sym} 1720 2890 0 0 {name=l563 lab=vdd}
C {lab_pin.sym} 1720 2860 0 0 {name=l564 lab=vdd}
C {res.sym} 1850 2860 0 0 {name=R38 value="\{270e3*res_scale\}"}
C {lab_pin.sym} 1850 2830 0 0 {name=l565 lab=kp2_fine8}
C {lab_pin.sym} 1850 2890 0 0 {name=l566 lab=sw2_fine8}
C {pfet.sym} 2100 2860 0 0 {name=N79 nfin=1}
C {lab_pin.sym} 2080 2860 0 0 {name=l567 lab=fine8}
C {lab_pin.sym} 2120 2830 0 0 {name=l568 lab=kp3_fine8}
C {lab_pin.sym} 2120 2890 0 0 {name=l569 lab=vdd}
C {lab_pin.sym} 2120 2860 0 0 {name=l570 lab=vdd}
C {res.sym} 2250 2860 0 0 {name=R39 value="\{270e3*res_scale\}"}
C {lab_pin.sym} 2250 2830 0 0 {name=l571 lab=kp3_fine8}
C {lab_pin.sym} 2250 2890 0 0 {name=l572 lab=sw3_fine8}
