v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=%input.l%
W=%input.w_finger%
nf=1
mult=%input.fingers%
ad=%input.ad%
as=%input.as%
pd=%input.pd%
ps=%input.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 20 -100 0 0 {name=R1
L=%load.l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=out}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=in}
C {opin.sym} 100 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -280 0 0 {name=p4 lab=vss}
