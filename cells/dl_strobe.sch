v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=req}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -360 0 0 {name=p3 lab=strobe}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Ncp nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=clk_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: local clock inverse, one gate load on the line input} 40 -50 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=Ncn nfin=1}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=clk_n}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=Nm1 nfin=1}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=req}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=m_p}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {master, 1 fin: req changes once per reference cycle} 840 -50 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=Nm2 nfin=1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=master}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=m_p}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 0 160 0 0 {name=Nm3 nfin=1}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=clk_n}
C {lab_pin.sym} 20 130 0 0 {name=l18 lab=master}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=m_n}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
C {nfet.sym} 400 160 0 0 {name=Nm4 nfin=1}
C {lab_pin.sym} 380 160 0 0 {name=l21 lab=req}
C {lab_pin.sym} 420 130 0 0 {name=l22 lab=m_n}
C {lab_pin.sym} 420 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l24 lab=vss}
C {pfet.sym} 800 160 0 0 {name=Ns1 nfin=1}
C {lab_pin.sym} 780 160 0 0 {name=l25 lab=master}
C {lab_pin.sym} 820 130 0 0 {name=l26 lab=s_p}
C {lab_pin.sym} 820 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 160 0 0 {name=l28 lab=vdd}
T {slave, 1 fin: transparent while clk is high} 840 110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 160 0 0 {name=Ns2 nfin=1}
C {lab_pin.sym} 1180 160 0 0 {name=l29 lab=clk_n}
C {lab_pin.sym} 1220 130 0 0 {name=l30 lab=slave}
C {lab_pin.sym} 1220 190 0 0 {name=l31 lab=s_p}
C {lab_pin.sym} 1220 160 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 320 0 0 {name=Ns3 nfin=1}
C {lab_pin.sym} -20 320 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=slave}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=s_n}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vss}
C {nfet.sym} 400 320 0 0 {name=Ns4 nfin=1}
C {lab_pin.sym} 380 320 0 0 {name=l37 lab=master}
C {lab_pin.sym} 420 290 0 0 {name=l38 lab=s_n}
C {lab_pin.sym} 420 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 320 0 0 {name=No1p nfin=1}
C {lab_pin.sym} 780 320 0 0 {name=l41 lab=slave}
C {lab_pin.sym} 820 290 0 0 {name=l42 lab=strobe_n}
C {lab_pin.sym} 820 350 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=vdd}
T {1 fin: static copy of the dynamic slave node} 840 270 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=No1n nfin=1}
C {lab_pin.sym} 1180 320 0 0 {name=l45 lab=slave}
C {lab_pin.sym} 1220 290 0 0 {name=l46 lab=strobe_n}
C {lab_pin.sym} 1220 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=vss}
C {pfet.sym} 0 480 0 0 {name=No2p nfin=2}
C {lab_pin.sym} -20 480 0 0 {name=l49 lab=strobe_n}
C {lab_pin.sym} 20 450 0 0 {name=l50 lab=strobe}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {2 fins: drives the bridge to the logic} 40 430 0 0 0.2 0.2 {}
C {nfet.sym} 400 480 0 0 {name=No2n nfin=2}
C {lab_pin.sym} 380 480 0 0 {name=l53 lab=strobe_n}
C {lab_pin.sym} 420 450 0 0 {name=l54 lab=strobe}
C {lab_pin.sym} 420 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l56 lab=vss}
C {capa.sym} 0 740 0 0 {name=C1 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 710 0 0 {name=l57 lab=clk_n}
C {lab_pin.sym} 0 770 0 0 {name=l58 lab=vss}
C {capa.sym} 120 740 0 0 {name=C2 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 120 710 0 0 {name=l59 lab=m_p}
C {lab_pin.sym} 120 770 0 0 {name=l60 lab=vss}
C {capa.sym} 240 740 0 0 {name=C3 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 240 710 0 0 {name=l61 lab=master}
C {lab_pin.sym} 240 770 0 0 {name=l62 lab=vss}
C {capa.sym} 360 740 0 0 {name=C4 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 360 710 0 0 {name=l63 lab=m_n}
C {lab_pin.sym} 360 770 0 0 {name=l64 lab=vss}
C {capa.sym} 480 740 0 0 {name=C5 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 480 710 0 0 {name=l65 lab=s_p}
C {lab_pin.sym} 480 770 0 0 {name=l66 lab=vss}
C {capa.sym} 600 740 0 0 {name=C6 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 600 710 0 0 {name=l67 lab=slave}
C {lab_pin.sym} 600 770 0 0 {name=l68 lab=vss}
C {capa.sym} 720 740 0 0 {name=C7 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 720 710 0 0 {name=l69 lab=s_n}
C {lab_pin.sym} 720 770 0 0 {name=l70 lab=vss}
C {capa.sym} 840 740 0 0 {name=C8 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 840 710 0 0 {name=l71 lab=strobe_n}
C {lab_pin.sym} 840 770 0 0 {name=l72 lab=vss}
C {capa.sym} 0 860 0 0 {name=C9 value="\{cwire*cap_scale\}"}
C {lab_pin.sym} 0 830 0 0 {name=l73 lab=strobe}
C {lab_pin.sym} 0 890 0 0 {name=l74 lab=vss}
T {C2MOS rather than TSPC: a TSPC output glitches on every clock edge, and a glitch on strobe is a false code update.} -400 -520 0 0 0.25 0.25 {}
