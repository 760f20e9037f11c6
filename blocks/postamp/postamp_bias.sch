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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MGA
L=%gm_core.l%
W=%gm_core.w_finger%
nf=1
mult=%gm_core.fingers%
ad=%gm_core.ad%
as=%gm_core.as%
pd=%gm_core.pd%
ps=%gm_core.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ga}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ga}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MGB
L=%gm_wide.l%
W=%gm_wide.w_finger%
nf=1
mult=%gm_wide.fingers%
ad=%gm_wide.ad%
as=%gm_wide.as%
pd=%gm_wide.pd%
ps=%gm_wide.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=gc}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=ga}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=gs}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=MGC
L=%gm_cascode.l%
W=%gm_cascode.w_finger%
nf=1
mult=%gm_cascode.fingers%
ad=%gm_cascode.ad%
as=%gm_cascode.as%
pd=%gm_cascode.pd%
ps=%gm_cascode.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=gb}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=ga}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=gc}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 0 0 0 {name=RGS
L=%reference.rs_l%
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=gs}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP1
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
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l17 lab=gb}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=gb}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP2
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
C {lab_pin.sym} 1020 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l21 lab=gb}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=pa}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP2C
L=%ref_cascode.l%
W=%ref_cascode.w_finger%
nf=1
mult=%ref_cascode.fingers%
ad=%ref_cascode.ad%
as=%ref_cascode.as%
pd=%ref_cascode.pd%
ps=%ref_cascode.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l24 lab=pa}
C {lab_pin.sym} 1180 0 0 1 {name=l25 lab=gb}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=ga}
C {lab_pin.sym} 1220 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP3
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
C {lab_pin.sym} 1420 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l29 lab=gb}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 1420 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP3C
L=%ref_cascode.l%
W=%ref_cascode.w_finger%
nf=1
mult=%ref_cascode.fingers%
ad=%ref_cascode.ad%
as=%ref_cascode.as%
pd=%ref_cascode.pd%
ps=%ref_cascode.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1580 0 0 1 {name=l33 lab=gb}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 1620 0 0 0 {name=l35 lab=vdd}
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
C {lab_pin.sym} 1820 -30 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 1780 0 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=RSU1
L=%startup.rsu_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l41 lab=su1}
C {lab_pin.sym} -20 300 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 300 0 0 {name=RSU2
L=%startup.rsu_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l43 lab=su1}
C {lab_pin.sym} 200 330 0 0 {name=l44 lab=su2}
C {lab_pin.sym} 180 300 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 300 0 0 {name=RSU3
L=%startup.rsu_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l46 lab=su2}
C {lab_pin.sym} 400 330 0 0 {name=l47 lab=su3}
C {lab_pin.sym} 380 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 300 0 0 {name=RSU4
L=%startup.rsu_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l49 lab=su3}
C {lab_pin.sym} 600 330 0 0 {name=l50 lab=su}
C {lab_pin.sym} 580 300 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MSD
L=%startup_sense.l%
W=%startup_sense.w_finger%
nf=1
mult=%startup_sense.fingers%
ad=%startup_sense.ad%
as=%startup_sense.as%
pd=%startup_sense.pd%
ps=%startup_sense.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l52 lab=su}
C {lab_pin.sym} 780 300 0 1 {name=l53 lab=ga}
C {lab_pin.sym} 820 330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MSU
L=%startup_pull.l%
W=%startup_pull.w_finger%
nf=1
mult=%startup_pull.fingers%
ad=%startup_pull.ad%
as=%startup_pull.as%
pd=%startup_pull.pd%
ps=%startup_pull.ps%
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l56 lab=gb}
C {lab_pin.sym} 980 300 0 1 {name=l57 lab=su}
C {lab_pin.sym} 1020 330 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=RM1
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l60 lab=in}
C {lab_pin.sym} 0 630 0 0 {name=l61 lab=rm1}
C {lab_pin.sym} -20 600 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 600 0 0 {name=RM2
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=rm1}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=rm2}
C {lab_pin.sym} 180 600 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 600 0 0 {name=RM3
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l66 lab=rm2}
C {lab_pin.sym} 400 630 0 0 {name=l67 lab=rm3}
C {lab_pin.sym} 380 600 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 600 0 0 {name=RM4
L=%level.rm_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=rm3}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=ref}
C {lab_pin.sym} 580 600 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MC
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
C {lab_pin.sym} 820 570 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 780 600 0 1 {name=l73 lab=ref}
C {lab_pin.sym} 820 630 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l75 lab=vss}
