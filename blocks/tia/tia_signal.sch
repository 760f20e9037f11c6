v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -340 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=e}
C {iopin.sym} -200 -420 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -460 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=%stage1.l%
W=%stage1.w_finger%
nf=1
mult=%stage1.fingers%
ad=%stage1.ad%
as=%stage1.as%
pd=%stage1.pd%
ps=%stage1.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
L=%stage2.l%
W=%stage2.w_finger%
nf=1
mult=%stage2.fingers%
ad=%stage2.ad%
as=%stage2.as%
pd=%stage2.pd%
ps=%stage2.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3
L=%stage3.l%
W=%stage3.w_finger%
nf=1
mult=%stage3.fingers%
ad=%stage3.ad%
as=%stage3.as%
pd=%stage3.pd%
ps=%stage3.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 0 0 0 {name=MF
L=%follower.l%
W=%follower.w_finger%
nf=1
mult=%follower.fingers%
ad=%follower.ad%
as=%follower.as%
pd=%follower.pd%
ps=%follower.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MS
L=%sink.l%
W=%sink.w_finger%
nf=1
mult=%sink.fingers%
ad=%sink.ad%
as=%sink.as%
pd=%sink.pd%
ps=%sink.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MB
L=%bias.l%
W=%bias.w_finger%
nf=1
mult=1
ad=%bias.ad%
as=%bias.as%
pd=%bias.pd%
ps=%bias.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 0 0 0 {name=MA1
L=%agc1.l%
W=%agc1.w_finger%
nf=1
mult=%agc1.fingers%
ad=%agc1.ad%
as=%agc1.as%
pd=%agc1.pd%
ps=%agc1.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 0 0 0 {name=MA2
L=%agc2.l%
W=%agc2.w_finger%
nf=1
mult=%agc2.fingers%
ad=%agc2.ad%
as=%agc2.as%
pd=%agc2.pd%
ps=%agc2.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 0 0 0 {name=MA3
L=%agc3.l%
W=%agc3.w_finger%
nf=1
mult=%agc3.fingers%
ad=%agc3.ad%
as=%agc3.as%
pd=%agc3.pd%
ps=%agc3.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 300 0 0 {name=R1
L=%stage1.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 300 0 0 {name=RS1
L=%stage1.source_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 300 0 0 {name=R2
L=%stage2.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 300 0 0 {name=RS2
L=%stage2.source_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 300 0 0 {name=R3
L=%stage3.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1000 300 0 0 {name=RS3
L=%stage3.source_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 300 0 0 {name=RB
L=%bias.load_l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 300 0 0 {name=RF
L=%feedback.l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 300 0 0 {name=RBP
L=%gate.rbp_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 300 0 0 {name=RBP2
L=%gate.rbp2_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 300 0 0 {name=RBP3
L=%gate.rbp3_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 600 0 0 {name=RS1B
L=%stage1.source_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_m1.sym} 0 600 0 0 {name=RSTRAP
W=%strap.w%
L=%strap.l%
model=res_generic_m1
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CBP model=cap_mim_m3_1 W=%gate.cbp_w% L=%gate.cbp_l% MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 900 0 0 {name=MCX
L=%compensation.l%
W=%compensation.w_finger%
nf=1
mult=%compensation.fingers%
ad=%compensation.ad%
as=%compensation.as%
pd=%compensation.pd%
ps=%compensation.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CCX model=cap_mim_m3_1 W=%compensation.cap_w% L=%compensation.cap_l% MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=n3}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=s3}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=fsrc}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=fsrc}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=in}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=g3}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=in}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 0 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l38 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 200 270 0 0 {name=l40 lab=s1}
C {lab_pin.sym} 200 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 400 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l44 lab=n2}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 600 270 0 0 {name=l46 lab=s2}
C {lab_pin.sym} 600 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 800 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 800 330 0 0 {name=l50 lab=n3}
C {lab_pin.sym} 780 300 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1000 270 0 0 {name=l52 lab=s3}
C {lab_pin.sym} 1000 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1200 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1200 330 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1400 270 0 0 {name=l58 lab=out}
C {lab_pin.sym} 1400 330 0 0 {name=l59 lab=in}
C {lab_pin.sym} 1380 300 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1600 270 0 0 {name=l61 lab=e}
C {lab_pin.sym} 1600 330 0 0 {name=l62 lab=g1}
C {lab_pin.sym} 1580 300 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1800 270 0 0 {name=l64 lab=e}
C {lab_pin.sym} 1800 330 0 0 {name=l65 lab=g2}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2000 270 0 0 {name=l67 lab=e}
C {lab_pin.sym} 2000 330 0 0 {name=l68 lab=g3}
C {lab_pin.sym} 1980 300 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 0 570 0 0 {name=l70 lab=fsrc}
C {lab_pin.sym} 0 630 0 0 {name=l71 lab=out}
C {lab_pin.sym} 200 570 0 0 {name=l72 lab=in}
C {lab_pin.sym} 200 630 0 0 {name=l73 lab=g1}
C {lab_pin.sym} 400 570 0 0 {name=l900 lab=s1}
C {lab_pin.sym} 400 630 0 0 {name=l901 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l902 lab=vss}
C {lab_pin.sym} 1420 870 0 0 {name=l1200 lab=xc}
C {lab_pin.sym} 1380 900 0 0 {name=l1201 lab=g1}
C {lab_pin.sym} 1420 930 0 0 {name=l1202 lab=in}
C {lab_pin.sym} 1420 900 0 0 {name=l1203 lab=vss}
C {lab_pin.sym} 1600 870 0 0 {name=l1204 lab=xc}
C {lab_pin.sym} 1600 930 0 0 {name=l1205 lab=vss}
