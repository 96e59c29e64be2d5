v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref_in}
C {opin.sym} -400 -280 0 0 {name=p2 lab=ref_clk}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ref_pd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 nfin=3}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=clk_mid}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3 fins: small load on the 50 ohm source} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 250 0 0 0 {name=N2 nfin=3}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=ref_in}
C {lab_pin.sym} 270 -30 0 0 {name=l6 lab=clk_mid}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 500 0 0 0 {name=N3 nfin=8}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=clk_mid}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=ref_clk}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {8 fins: four flop clocks and the logic input} 530 40 0 0 0.15 0.15 {}
C {nfet.sym} 750 0 0 0 {name=N4 nfin=8}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=clk_mid}
C {lab_pin.sym} 770 -30 0 0 {name=l14 lab=ref_clk}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N5 nfin=3}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=ref_in}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 lab=pd_mid}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {3 fins: copied in the feedback replica} 1030 40 0 0 0.15 0.15 {}
C {nfet.sym} 1250 0 0 0 {name=N6 nfin=3}
C {lab_pin.sym} 1230 0 0 0 {name=l21 lab=ref_in}
C {lab_pin.sym} 1270 -30 0 0 {name=l22 lab=pd_mid}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1500 0 0 0 {name=N7 nfin=4}
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=pd_mid}
C {lab_pin.sym} 1520 -30 0 0 {name=l26 lab=ref_pd}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vdd}
T {4 fins: detector flop and element input, like fb_pd} 1530 40 0 0 0.15 0.15 {}
C {nfet.sym} 1750 0 0 0 {name=N8 nfin=4}
C {lab_pin.sym} 1730 0 0 0 {name=l29 lab=pd_mid}
C {lab_pin.sym} 1770 -30 0 0 {name=l30 lab=ref_pd}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=vss}
C {capa.sym} 0 500 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=clk_mid}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=vss}
C {capa.sym} 150 500 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 150 470 0 0 {name=l35 lab=ref_clk}
C {lab_pin.sym} 150 530 0 0 {name=l36 lab=vss}
C {capa.sym} 300 500 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 300 470 0 0 {name=l37 lab=pd_mid}
C {lab_pin.sym} 300 530 0 0 {name=l38 lab=vss}
C {capa.sym} 450 500 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 450 470 0 0 {name=l39 lab=ref_pd}
C {lab_pin.sym} 450 530 0 0 {name=l40 lab=vss}
T {pdiv_refcopy copies the ref_pd pair's second stage and resizes its first for the pin's edge. Change both together.} -400 620 0 0 0.2 0.2 {}
