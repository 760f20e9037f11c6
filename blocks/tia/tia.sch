v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} 0 -300 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=agc}
C {iopin.sym} -200 -380 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -420 0 0 {name=p5 lab=vss}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 900 0 0 {name=RAGC
L=%filter.ragc_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 900 0 0 {name=ROFF
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CAGC model=cap_mim_m3_1 W=%filter.cap_w% L=%filter.cap_l% MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 900 0 0 {name=RAGI
L=%filter.ragi_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CAGI model=cap_mim_m3_1 W=%filter.cap_w% L=%filter.cap_l% MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RREF
L=%reference.load_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=MR
L=%reference.l%
W=%reference.w_finger%
nf=1
mult=%reference.fingers%
ad=%reference.ad%
as=%reference.as%
pd=%reference.pd%
ps=%reference.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MTA
L=%tail.l%
W=%tail.w_finger%
nf=1
mult=%tail.fingers%
ad=%tail.ad%
as=%tail.as%
pd=%tail.pd%
ps=%tail.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MRL
L=%bleed.l%
W=%bleed.w_finger%
nf=1
mult=%bleed.fingers%
ad=%bleed.ad%
as=%bleed.as%
pd=%bleed.pd%
ps=%bleed.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPD
L=%mirror.l%
W=%mirror.w_finger%
nf=1
mult=%mirror.fingers%
ad=%mirror.ad%
as=%mirror.as%
pd=%mirror.pd%
ps=%mirror.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPL
L=%mirror.l%
W=%mirror.w_finger%
nf=1
mult=%mirror.fingers%
ad=%mirror.ad%
as=%mirror.as%
pd=%mirror.pd%
ps=%mirror.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MSR
L=%reference.l%
W=%reference.w_finger%
nf=1
mult=%reference.fingers%
ad=%reference.ad%
as=%reference.as%
pd=%reference.pd%
ps=%reference.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MAP
L=%pair.l%
W=%pair.w_finger%
nf=1
mult=%pair.fingers%
ad=%pair.ad%
as=%pair.as%
pd=%pair.pd%
ps=%pair.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=MAN
L=%pair.l%
W=%pair.w_finger%
nf=1
mult=%pair.fingers%
ad=%pair.ad%
as=%pair.as%
pd=%pair.pd%
ps=%pair.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPA
L=%mirror.l%
W=%mirror.w_finger%
nf=1
mult=%mirror.fingers%
ad=%mirror.ad%
as=%mirror.as%
pd=%mirror.pd%
ps=%mirror.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPE
L=%mirror_out.l%
W=%mirror_out.w_finger%
nf=1
mult=%mirror_out.fingers%
ad=%mirror_out.ad%
as=%mirror_out.as%
pd=%mirror_out.pd%
ps=%mirror_out.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MGR
L=%transconductor.l%
W=%transconductor.w_finger%
nf=1
mult=%transconductor.fingers%
ad=%transconductor.ad%
as=%transconductor.as%
pd=%transconductor.pd%
ps=%transconductor.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1800 0 0 {name=RGR
L=%transconductor.source_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MP0
L=%mirror.l%
W=%mirror.w_finger%
nf=1
mult=%mirror.fingers%
ad=%mirror.ad%
as=%mirror.as%
pd=%mirror.pd%
ps=%mirror.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPB
L=%mirror.l%
W=%mirror.w_finger%
nf=1
mult=%mirror.fingers%
ad=%mirror.ad%
as=%mirror.as%
pd=%mirror.pd%
ps=%mirror.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=MGS
L=%transconductor.l%
W=%transconductor.w_finger%
nf=1
mult=%transconductor.fingers%
ad=%transconductor.ad%
as=%transconductor.as%
pd=%transconductor.pd%
ps=%transconductor.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1800 0 0 {name=RGS
L=%transconductor.source_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1800 0 0 {name=MRF
L=%replica.l%
W=%replica.w_finger%
nf=1
mult=%replica.fingers%
ad=%replica.ad%
as=%replica.as%
pd=%replica.pd%
ps=%replica.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 0 930 0 0 {name=l1000 lab=agc}
C {lab_pin.sym} 0 870 0 0 {name=l1001 lab=out}
C {lab_pin.sym} -20 900 0 0 {name=l1002 lab=vss}
C {lab_pin.sym} 200 930 0 0 {name=l1003 lab=vss}
C {lab_pin.sym} 200 870 0 0 {name=l1004 lab=agc}
C {lab_pin.sym} 180 900 0 0 {name=l1005 lab=vss}
C {lab_pin.sym} 400 870 0 0 {name=l1006 lab=agc}
C {lab_pin.sym} 400 930 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 600 930 0 0 {name=l1008 lab=ina}
C {lab_pin.sym} 600 870 0 0 {name=l1009 lab=in}
C {lab_pin.sym} 580 900 0 0 {name=l1010 lab=vss}
C {lab_pin.sym} 800 870 0 0 {name=l1011 lab=ina}
C {lab_pin.sym} 800 930 0 0 {name=l1012 lab=vss}
C {lab_pin.sym} 0 1230 0 0 {name=l1013 lab=nr}
C {lab_pin.sym} 0 1170 0 0 {name=l1014 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l1015 lab=vss}
C {lab_pin.sym} 220 1170 0 0 {name=l1016 lab=nr}
C {lab_pin.sym} 180 1200 0 0 {name=l1017 lab=nr}
C {lab_pin.sym} 220 1230 0 0 {name=l1018 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l1019 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l1020 lab=ta}
C {lab_pin.sym} 380 1200 0 0 {name=l1021 lab=nr}
C {lab_pin.sym} 420 1230 0 0 {name=l1022 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l1023 lab=vss}
C {lab_pin.sym} 620 1170 0 0 {name=l1024 lab=pb}
C {lab_pin.sym} 580 1200 0 0 {name=l1025 lab=nr}
C {lab_pin.sym} 620 1230 0 0 {name=l1026 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l1027 lab=vss}
C {lab_pin.sym} 820 1170 0 0 {name=l1028 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l1029 lab=pb}
C {lab_pin.sym} 820 1230 0 0 {name=l1030 lab=pb}
C {lab_pin.sym} 820 1200 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} 1020 1170 0 0 {name=l1032 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l1033 lab=pb}
C {lab_pin.sym} 1020 1230 0 0 {name=l1034 lab=da}
C {lab_pin.sym} 1020 1200 0 0 {name=l1035 lab=vdd}
C {lab_pin.sym} 1220 1170 0 0 {name=l1036 lab=sr}
C {lab_pin.sym} 1180 1200 0 0 {name=l1037 lab=nr}
C {lab_pin.sym} 1220 1230 0 0 {name=l1038 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l1040 lab=da}
C {lab_pin.sym} -20 1500 0 0 {name=l1041 lab=agc}
C {lab_pin.sym} 20 1530 0 0 {name=l1042 lab=ta}
C {lab_pin.sym} 20 1500 0 0 {name=l1043 lab=vss}
C {lab_pin.sym} 220 1470 0 0 {name=l1044 lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l1045 lab=ina}
C {lab_pin.sym} 220 1530 0 0 {name=l1046 lab=ta}
C {lab_pin.sym} 220 1500 0 0 {name=l1047 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l1048 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l1049 lab=da}
C {lab_pin.sym} 420 1530 0 0 {name=l1050 lab=da}
C {lab_pin.sym} 420 1500 0 0 {name=l1051 lab=vdd}
C {lab_pin.sym} 620 1470 0 0 {name=l1052 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l1053 lab=da}
C {lab_pin.sym} 620 1530 0 0 {name=l1054 lab=e}
C {lab_pin.sym} 620 1500 0 0 {name=l1055 lab=vdd}
C {lab_pin.sym} 20 1770 0 0 {name=l1056 lab=d0}
C {lab_pin.sym} -20 1800 0 0 {name=l1057 lab=ina}
C {lab_pin.sym} 20 1830 0 0 {name=l1058 lab=sgr}
C {lab_pin.sym} 20 1800 0 0 {name=l1059 lab=vss}
C {lab_pin.sym} 200 1830 0 0 {name=l1060 lab=sgr}
C {lab_pin.sym} 200 1770 0 0 {name=l1061 lab=vss}
C {lab_pin.sym} 180 1800 0 0 {name=l1062 lab=vss}
C {lab_pin.sym} 420 1770 0 0 {name=l1063 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l1064 lab=d0}
C {lab_pin.sym} 420 1830 0 0 {name=l1065 lab=d0}
C {lab_pin.sym} 420 1800 0 0 {name=l1066 lab=vdd}
C {lab_pin.sym} 620 1770 0 0 {name=l1067 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l1068 lab=d0}
C {lab_pin.sym} 620 1830 0 0 {name=l1069 lab=e}
C {lab_pin.sym} 620 1800 0 0 {name=l1070 lab=vdd}
C {lab_pin.sym} 820 1770 0 0 {name=l1071 lab=e}
C {lab_pin.sym} 780 1800 0 0 {name=l1072 lab=sr}
C {lab_pin.sym} 820 1830 0 0 {name=l1073 lab=sgs}
C {lab_pin.sym} 820 1800 0 0 {name=l1074 lab=vss}
C {lab_pin.sym} 1000 1830 0 0 {name=l1075 lab=sgs}
C {lab_pin.sym} 1000 1770 0 0 {name=l1076 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l1077 lab=vss}
C {lab_pin.sym} 1220 1770 0 0 {name=l1078 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l1079 lab=e}
C {lab_pin.sym} 1220 1830 0 0 {name=l1080 lab=sr}
C {lab_pin.sym} 1220 1800 0 0 {name=l1081 lab=vss}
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
C {lab_pin.sym} 1420 870 0 0 {name=l1200 lab=xc}
C {lab_pin.sym} 1380 900 0 0 {name=l1201 lab=g1}
C {lab_pin.sym} 1420 930 0 0 {name=l1202 lab=in}
C {lab_pin.sym} 1420 900 0 0 {name=l1203 lab=vss}
C {lab_pin.sym} 1600 870 0 0 {name=l1204 lab=xc}
C {lab_pin.sym} 1600 930 0 0 {name=l1205 lab=vss}
