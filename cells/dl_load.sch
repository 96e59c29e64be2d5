v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nlp nfin=23}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {23 fins each: the post-divider and its replica put 46 fins of gate on dl_out} 40 -50 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=Nln nfin=23}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {Hangs on dl_ref so that the replica output stage sees the load of the real one.} -400 -520 0 0 0.25 0.25 {}
T {Gate capacitors with their drains on the rails. As an inverter, 23 fins drove a bare wire with sub-picosecond edges and the device model gave NaN at ff and -40 C.} -400 -480 0 0 0.2 0.2 {}
