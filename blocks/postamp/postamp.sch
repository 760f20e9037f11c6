v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {postamp/postamp_chain.sym} 0 0 0 0 {name=xchain}
C {postamp/postamp_bias.sym} 0 400 0 0 {name=xbias}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vddo}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} -120 20 0 0 {name=l2 lab=ref}
C {lab_pin.sym} -120 40 0 0 {name=l3 lab=nb}
C {lab_pin.sym} -120 60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -120 80 0 0 {name=l5 lab=vddo}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 120 20 0 1 {name=l8 lab=outn}
C {lab_pin.sym} -120 400 0 0 {name=l9 lab=in}
C {lab_pin.sym} -120 420 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -120 440 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l12 lab=ref}
C {lab_pin.sym} 120 420 0 1 {name=l13 lab=nb}
