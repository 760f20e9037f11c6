v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tia/tia_signal.sym} 0 0 0 0 {name=xsig}
C {tia/tia_control.sym} 0 300 0 0 {name=xctl}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=agc}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 0 0 1 {name=l2 lab=out}
C {lab_pin.sym} -120 20 0 0 {name=l3 lab=e}
C {lab_pin.sym} -120 40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -120 300 0 0 {name=l6 lab=in}
C {lab_pin.sym} -120 320 0 0 {name=l7 lab=out}
C {lab_pin.sym} -120 340 0 0 {name=l8 lab=agc}
C {lab_pin.sym} 120 300 0 1 {name=l9 lab=e}
C {lab_pin.sym} -120 360 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -120 380 0 0 {name=l11 lab=vss}
