v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {amp/amp_core.sym} 0 0 0 0 {name=xcore}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {opin.sym} -200 -200 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 120 0 0 1 {name=l2 lab=b}
C {lab_pin.sym} -120 20 0 0 {name=l3 lab=vss}
