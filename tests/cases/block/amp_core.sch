v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=a}
C {opin.sym} 0 -300 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1
L=%core.l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=R2
L=%core.l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=mid}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
