v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=ref}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=nb}
C {opin.sym} -300 -480 0 0 {name=p4 lab=outp}
C {opin.sym} -300 -440 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=vddo}
C {iopin.sym} -300 -320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1A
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
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=t1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 0 0 0 {name=M1B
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
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=p1}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=ref}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=t1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 0 0 0 {name=R1A
L=%stage1.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 380 0 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 0 0 0 {name=R1B
L=%stage1.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MT1
L=%tail1.l%
W=%tail1.w_finger%
nf=1
mult=%tail1.fingers%
ad=%tail1.ad%
as=%tail1.as%
pd=%tail1.pd%
ps=%tail1.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 780 0 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2A
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=p1}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M2B
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=p2}
C {lab_pin.sym} 1180 0 0 1 {name=l24 lab=n1}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=t2}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1400 0 0 0 {name=R2A
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=n2}
C {lab_pin.sym} 1380 0 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 0 0 0 {name=R2B
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MT2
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
C {lab_pin.sym} 1820 -30 0 0 {name=l33 lab=t2}
C {lab_pin.sym} 1780 0 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3A
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l37 lab=n3}
C {lab_pin.sym} -20 300 0 1 {name=l38 lab=p2}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=t3}
C {lab_pin.sym} 20 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M3B
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=p3}
C {lab_pin.sym} 180 300 0 1 {name=l42 lab=n2}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=t3}
C {lab_pin.sym} 220 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 300 0 0 {name=R3A
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l46 lab=n3}
C {lab_pin.sym} 380 300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 300 0 0 {name=R3B
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l49 lab=p3}
C {lab_pin.sym} 580 300 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MT3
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
C {lab_pin.sym} 820 270 0 0 {name=l51 lab=t3}
C {lab_pin.sym} 780 300 0 1 {name=l52 lab=nb}
C {lab_pin.sym} 820 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M4A
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l55 lab=n4}
C {lab_pin.sym} 980 300 0 1 {name=l56 lab=p3}
C {lab_pin.sym} 1020 330 0 0 {name=l57 lab=t4}
C {lab_pin.sym} 1020 300 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M4B
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l59 lab=p4}
C {lab_pin.sym} 1180 300 0 1 {name=l60 lab=n3}
C {lab_pin.sym} 1220 330 0 0 {name=l61 lab=t4}
C {lab_pin.sym} 1220 300 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1400 300 0 0 {name=R4A
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1400 330 0 0 {name=l64 lab=n4}
C {lab_pin.sym} 1380 300 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 300 0 0 {name=R4B
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1600 330 0 0 {name=l67 lab=p4}
C {lab_pin.sym} 1580 300 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MT4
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
C {lab_pin.sym} 1820 270 0 0 {name=l69 lab=t4}
C {lab_pin.sym} 1780 300 0 1 {name=l70 lab=nb}
C {lab_pin.sym} 1820 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M5A
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=n5}
C {lab_pin.sym} -20 600 0 1 {name=l74 lab=p4}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=t5}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M5B
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=p5}
C {lab_pin.sym} 180 600 0 1 {name=l78 lab=n4}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=t5}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 600 0 0 {name=R5A
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 400 630 0 0 {name=l82 lab=n5}
C {lab_pin.sym} 380 600 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 600 0 0 {name=R5B
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l85 lab=p5}
C {lab_pin.sym} 580 600 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MT5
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
C {lab_pin.sym} 820 570 0 0 {name=l87 lab=t5}
C {lab_pin.sym} 780 600 0 1 {name=l88 lab=nb}
C {lab_pin.sym} 820 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=M6A
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l91 lab=n6}
C {lab_pin.sym} 980 600 0 1 {name=l92 lab=p5}
C {lab_pin.sym} 1020 630 0 0 {name=l93 lab=t6}
C {lab_pin.sym} 1020 600 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M6B
L=%gain.l%
W=%gain.w_finger%
nf=1
mult=%gain.fingers%
ad=%gain.ad%
as=%gain.as%
pd=%gain.pd%
ps=%gain.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l95 lab=p6}
C {lab_pin.sym} 1180 600 0 1 {name=l96 lab=n5}
C {lab_pin.sym} 1220 630 0 0 {name=l97 lab=t6}
C {lab_pin.sym} 1220 600 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1400 600 0 0 {name=R6A
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1400 630 0 0 {name=l100 lab=n6}
C {lab_pin.sym} 1380 600 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 600 0 0 {name=R6B
L=%gain.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l103 lab=p6}
C {lab_pin.sym} 1580 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MT6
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
C {lab_pin.sym} 1820 570 0 0 {name=l105 lab=t6}
C {lab_pin.sym} 1780 600 0 1 {name=l106 lab=nb}
C {lab_pin.sym} 1820 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MQA
L=%pre.l%
W=%pre.w_finger%
nf=1
mult=%pre.fingers%
ad=%pre.ad%
as=%pre.as%
pd=%pre.pd%
ps=%pre.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 0 {name=l109 lab=nq}
C {lab_pin.sym} -20 900 0 1 {name=l110 lab=p6}
C {lab_pin.sym} 20 930 0 0 {name=l111 lab=tq}
C {lab_pin.sym} 20 900 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=MQB
L=%pre.l%
W=%pre.w_finger%
nf=1
mult=%pre.fingers%
ad=%pre.ad%
as=%pre.as%
pd=%pre.pd%
ps=%pre.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 0 {name=l113 lab=pq}
C {lab_pin.sym} 180 900 0 1 {name=l114 lab=n6}
C {lab_pin.sym} 220 930 0 0 {name=l115 lab=tq}
C {lab_pin.sym} 220 900 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 900 0 0 {name=RQA
L=%pre.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l117 lab=vddo}
C {lab_pin.sym} 400 930 0 0 {name=l118 lab=nq}
C {lab_pin.sym} 380 900 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 900 0 0 {name=RQB
L=%pre.load_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l120 lab=vddo}
C {lab_pin.sym} 600 930 0 0 {name=l121 lab=pq}
C {lab_pin.sym} 580 900 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MTQ
L=%tail_pre.l%
W=%tail_pre.w_finger%
nf=1
mult=%tail_pre.fingers%
ad=%tail_pre.ad%
as=%tail_pre.as%
pd=%tail_pre.pd%
ps=%tail_pre.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l123 lab=tq}
C {lab_pin.sym} 780 900 0 1 {name=l124 lab=nb}
C {lab_pin.sym} 820 930 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MDA
L=%driver.l%
W=%driver.w_finger%
nf=1
mult=%driver.fingers%
ad=%driver.ad%
as=%driver.as%
pd=%driver.pd%
ps=%driver.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 980 900 0 1 {name=l128 lab=pq}
C {lab_pin.sym} 1020 930 0 0 {name=l129 lab=td}
C {lab_pin.sym} 1020 900 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MDB
L=%driver.l%
W=%driver.w_finger%
nf=1
mult=%driver.fingers%
ad=%driver.ad%
as=%driver.as%
pd=%driver.pd%
ps=%driver.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 0 {name=l131 lab=outp}
C {lab_pin.sym} 1180 900 0 1 {name=l132 lab=nq}
C {lab_pin.sym} 1220 930 0 0 {name=l133 lab=td}
C {lab_pin.sym} 1220 900 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=MTD
L=%driver_tail.l%
W=%driver_tail.w_finger%
nf=1
mult=%driver_tail.fingers%
ad=%driver_tail.ad%
as=%driver_tail.as%
pd=%driver_tail.pd%
ps=%driver_tail.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 870 0 0 {name=l135 lab=td}
C {lab_pin.sym} 1380 900 0 1 {name=l136 lab=dg}
C {lab_pin.sym} 1420 930 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 900 0 0 {name=RSA
L=%swing.ra_l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 1600 930 0 0 {name=l140 lab=cm}
C {lab_pin.sym} 1580 900 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 900 0 0 {name=RSB
L=%swing.ra_l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l142 lab=outn}
C {lab_pin.sym} 1800 930 0 0 {name=l143 lab=cm}
C {lab_pin.sym} 1780 900 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1200 0 0 {name=RSC
L=%swing.rb_l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l145 lab=cm}
C {lab_pin.sym} 0 1230 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -20 1200 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 1200 0 0 {name=RTA
L=%swing.rt_l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l148 lab=vddo}
C {lab_pin.sym} 200 1230 0 0 {name=l149 lab=tap}
C {lab_pin.sym} 180 1200 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 1200 0 0 {name=RTC
L=%swing.rb_l%
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l151 lab=tap}
C {lab_pin.sym} 400 1230 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MOA
L=%ota.l%
W=%ota.w_finger%
nf=1
mult=%ota.fingers%
ad=%ota.ad%
as=%ota.as%
pd=%ota.pd%
ps=%ota.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=l154 lab=oa}
C {lab_pin.sym} 580 1200 0 1 {name=l155 lab=cm}
C {lab_pin.sym} 620 1230 0 0 {name=l156 lab=to}
C {lab_pin.sym} 620 1200 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MOB
L=%ota.l%
W=%ota.w_finger%
nf=1
mult=%ota.fingers%
ad=%ota.ad%
as=%ota.as%
pd=%ota.pd%
ps=%ota.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 0 {name=l158 lab=dg}
C {lab_pin.sym} 780 1200 0 1 {name=l159 lab=tap}
C {lab_pin.sym} 820 1230 0 0 {name=l160 lab=to}
C {lab_pin.sym} 820 1200 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MOP
L=%ota_load.l%
W=%ota_load.w_finger%
nf=1
mult=%ota_load.fingers%
ad=%ota_load.ad%
as=%ota_load.as%
pd=%ota_load.pd%
ps=%ota_load.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 1230 0 0 {name=l162 lab=oa}
C {lab_pin.sym} 980 1200 0 1 {name=l163 lab=oa}
C {lab_pin.sym} 1020 1170 0 0 {name=l164 lab=vddo}
C {lab_pin.sym} 1020 1200 0 0 {name=l165 lab=vddo}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MOQ
L=%ota_load.l%
W=%ota_load.w_finger%
nf=1
mult=%ota_load.fingers%
ad=%ota_load.ad%
as=%ota_load.as%
pd=%ota_load.pd%
ps=%ota_load.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 0 0 {name=l166 lab=dg}
C {lab_pin.sym} 1180 1200 0 1 {name=l167 lab=oa}
C {lab_pin.sym} 1220 1170 0 0 {name=l168 lab=vddo}
C {lab_pin.sym} 1220 1200 0 0 {name=l169 lab=vddo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MTO
L=%ota_tail.l%
W=%ota_tail.w_finger%
nf=1
mult=%ota_tail.fingers%
ad=%ota_tail.ad%
as=%ota_tail.as%
pd=%ota_tail.pd%
ps=%ota_tail.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1170 0 0 {name=l170 lab=to}
C {lab_pin.sym} 1380 1200 0 1 {name=l171 lab=nb}
C {lab_pin.sym} 1420 1230 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l173 lab=vss}
