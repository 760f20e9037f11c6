v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=in}
C {opin.sym} -300 -560 0 0 {name=p2 lab=ref}
C {opin.sym} -300 -520 0 0 {name=p3 lab=nb}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RD1
L=%reference.rd_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rd1}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=RD2
L=%reference.rd_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=rd1}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=rd2}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=RD3
L=%reference.rd_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=rd2}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=rd3}
C {lab_pin.sym} 380 0 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=RD4
L=%reference.rd_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=rd3}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=ra}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN1
L=%ref_sense.l%
W=%ref_sense.w_finger%
nf=1
mult=%ref_sense.fingers%
ad=%ref_sense.ad%
as=%ref_sense.as%
pd=%ref_sense.pd%
ps=%ref_sense.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=ra}
C {lab_pin.sym} 780 0 0 1 {name=l14 lab=rg}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 0 0 0 {name=MN2
L=%ref_pass.l%
W=%ref_pass.w_finger%
nf=1
mult=%ref_pass.fingers%
ad=%ref_pass.ad%
as=%ref_pass.as%
pd=%ref_pass.pd%
ps=%ref_pass.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=rp}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=ra}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=rg}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 0 0 0 {name=RR
L=%reference.rr_l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=rg}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP1
L=%ref_mirror.l%
W=%ref_mirror.w_finger%
nf=1
mult=%ref_mirror.fingers%
ad=%ref_mirror.ad%
as=%ref_mirror.as%
pd=%ref_mirror.pd%
ps=%ref_mirror.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 0 {name=l24 lab=rp}
C {lab_pin.sym} 1380 0 0 1 {name=l25 lab=rp}
C {lab_pin.sym} 1420 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP2
L=%ref_mirror.l%
W=%ref_mirror.w_finger%
nf=1
mult=%ref_mirror.fingers%
ad=%ref_mirror.ad%
as=%ref_mirror.as%
pd=%ref_mirror.pd%
ps=%ref_mirror.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1580 0 0 1 {name=l29 lab=rp}
C {lab_pin.sym} 1620 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MB
L=%ref_diode.l%
W=%ref_diode.w_finger%
nf=1
mult=%ref_diode.fingers%
ad=%ref_diode.ad%
as=%ref_diode.as%
pd=%ref_diode.pd%
ps=%ref_diode.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 1780 0 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=RM1
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l36 lab=in}
C {lab_pin.sym} 0 330 0 0 {name=l37 lab=rm1}
C {lab_pin.sym} -20 300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 300 0 0 {name=RM2
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l39 lab=rm1}
C {lab_pin.sym} 200 330 0 0 {name=l40 lab=rm2}
C {lab_pin.sym} 180 300 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 300 0 0 {name=RM3
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l42 lab=rm2}
C {lab_pin.sym} 400 330 0 0 {name=l43 lab=rm3}
C {lab_pin.sym} 380 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 300 0 0 {name=RM4
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l45 lab=rm3}
C {lab_pin.sym} 600 330 0 0 {name=l46 lab=rm4}
C {lab_pin.sym} 580 300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 300 0 0 {name=RM5
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l48 lab=rm4}
C {lab_pin.sym} 800 330 0 0 {name=l49 lab=rm5}
C {lab_pin.sym} 780 300 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 300 0 0 {name=RM6
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l51 lab=rm5}
C {lab_pin.sym} 1000 330 0 0 {name=l52 lab=rm6}
C {lab_pin.sym} 980 300 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 300 0 0 {name=RM7
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l54 lab=rm6}
C {lab_pin.sym} 1200 330 0 0 {name=l55 lab=rm7}
C {lab_pin.sym} 1180 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 300 0 0 {name=RM8
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l57 lab=rm7}
C {lab_pin.sym} 1400 330 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 1380 300 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MC
L=%level_cap.l%
W=%level_cap.w_finger%
nf=1
mult=%level_cap.fingers%
ad=%level_cap.ad%
as=%level_cap.as%
pd=%level_cap.pd%
ps=%level_cap.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l61 lab=ref}
C {lab_pin.sym} 1620 330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l63 lab=vss}
