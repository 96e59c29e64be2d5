v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=pin}
C {opin.sym} -400 -280 0 0 {name=p2 lab=fb_pd}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pin}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=pd_mid}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 and 4 fins where ref_buffer has 3 and 3. The low threshold fires early on the pin's edge, which is slower than the reference's 20 ps edge, and cancels most of the extra delay at every corner.} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 250 0 0 0 {name=N2 nfin=4}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=pin}
C {lab_pin.sym} 270 -30 0 0 {name=l6 lab=pd_mid}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 500 0 0 0 {name=N3 nfin=4}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=pd_mid}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=fb_pd}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {4 fins: same as ref_buffer, so fb_pd's edge matches ref_pd's} 530 40 0 0 0.15 0.15 {}
C {nfet.sym} 750 0 0 0 {name=N4 nfin=4}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=pd_mid}
C {lab_pin.sym} 770 -30 0 0 {name=l14 lab=fb_pd}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {capa.sym} 0 500 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 470 0 0 {name=l17 lab=pd_mid}
C {lab_pin.sym} 0 530 0 0 {name=l18 lab=vss}
C {capa.sym} 150 500 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 150 470 0 0 {name=l19 lab=fb_pd}
C {lab_pin.sym} 150 530 0 0 {name=l20 lab=vss}
C {capa.sym} 300 500 0 0 {name=C3 value="\{(20f-0.25f)*cap_scale\}"}
C {lab_pin.sym} 300 470 0 0 {name=l21 lab=pin}
C {lab_pin.sym} 300 530 0 0 {name=l22 lab=vss}
T {Tile load less 0.25 fF, the delay-equivalent load of the 6 fins of N1 and N2 at tt, so that pin and clk_out carry the same load.} 300 560 0 0 0.15 0.15 {}
T {Copy of the tile load and of the ref_in to ref_pd path of ref_buffer, so the reference buffer's delay cancels in the feedback.} -400 620 0 0 0.2 0.2 {} -400 620 0 0 0.2 0.2 {}
