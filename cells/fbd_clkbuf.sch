v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {opin.sym} -400 -580 0 0 {name=p2 lab=ckb}
C {opin.sym} -400 -560 0 0 {name=p3 lab=ck}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1p nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3 fins: light load on the DCO isolation buffer} 40 30 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=N1n nfin=3}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 720 0 0 0 {name=N2p nfin=8}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {8 fins: about 30 fins of TSPC clock gates at 6.4 GHz} 760 30 0 0 0.15 0.15 {}
C {nfet.sym} 1080 0 0 0 {name=N2n nfin=8}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
C {capa.sym} 0 360 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 330 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 0 390 0 0 {name=l18 lab=vss}
C {capa.sym} 120 360 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 330 0 0 {name=l19 lab=ck}
C {lab_pin.sym} 120 390 0 0 {name=l20 lab=vss}
T {Clock buffer for dco_fb, both phases} -400 -700 0 0 0.25 0.25 {}
