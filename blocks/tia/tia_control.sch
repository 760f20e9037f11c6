v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=agc}
C {opin.sym} -200 -420 0 0 {name=p4 lab=e}
C {iopin.sym} -200 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RAGC1
L=%filter.ragc_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1200 0 0 {name=RAGC2
L=%filter.ragc_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1200 0 0 {name=RAGC3
L=%filter.ragc_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1500 0 0 {name=ROFF1
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1500 0 0 {name=ROFF2
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1500 0 0 {name=ROFF3
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1500 0 0 {name=ROFF4
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1500 0 0 {name=ROFF5
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1500 0 0 {name=ROFF6
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1500 0 0 {name=ROFF7
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1800 0 0 {name=ROFF8
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1800 0 0 {name=ROFF9
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1800 0 0 {name=ROFF10
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1800 0 0 {name=ROFF11
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1800 0 0 {name=ROFF12
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1800 0 0 {name=ROFF13
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1800 0 0 {name=ROFF14
L=%filter.roff_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CAGC model=cap_mim_m3_1 W=%filter.cap_w% L=%filter.cap_l% MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1200 0 0 {name=RAGI1
L=%filter.ragi_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1200 0 0 {name=RAGI2
L=%filter.ragi_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CAGI model=cap_mim_m3_1 W=%filter.cap_w% L=%filter.cap_l% MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1200 0 0 {name=RREF1
L=%reference.load_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1200 0 0 {name=RREF2
L=%reference.load_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MR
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MTA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MRL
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
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPD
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MPL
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MSR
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MAP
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MAN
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
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPA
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
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPE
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MGR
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 900 0 0 {name=RGR
L=%transconductor.source_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP0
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
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPB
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MGS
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 900 0 0 {name=RGS
L=%transconductor.source_l%
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 900 0 0 {name=MRF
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
C {lab_pin.sym} 400 -30 0 0 {name=l1006 lab=agc}
C {lab_pin.sym} 400 30 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l1011 lab=ina}
C {lab_pin.sym} 800 30 0 0 {name=l1012 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l1016 lab=nr}
C {lab_pin.sym} 180 300 0 0 {name=l1017 lab=nr}
C {lab_pin.sym} 220 330 0 0 {name=l1018 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l1019 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l1020 lab=ta}
C {lab_pin.sym} 380 300 0 0 {name=l1021 lab=nr}
C {lab_pin.sym} 420 330 0 0 {name=l1022 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l1023 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l1024 lab=pb}
C {lab_pin.sym} 580 300 0 0 {name=l1025 lab=nr}
C {lab_pin.sym} 620 330 0 0 {name=l1026 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l1027 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l1028 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l1029 lab=pb}
C {lab_pin.sym} 820 330 0 0 {name=l1030 lab=pb}
C {lab_pin.sym} 820 300 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} 1020 270 0 0 {name=l1032 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l1033 lab=pb}
C {lab_pin.sym} 1020 330 0 0 {name=l1034 lab=da}
C {lab_pin.sym} 1020 300 0 0 {name=l1035 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l1036 lab=sr}
C {lab_pin.sym} 1180 300 0 0 {name=l1037 lab=nr}
C {lab_pin.sym} 1220 330 0 0 {name=l1038 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l1040 lab=da}
C {lab_pin.sym} -20 600 0 0 {name=l1041 lab=agc}
C {lab_pin.sym} 20 630 0 0 {name=l1042 lab=ta}
C {lab_pin.sym} 20 600 0 0 {name=l1043 lab=vss}
C {lab_pin.sym} 220 570 0 0 {name=l1044 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l1045 lab=ina}
C {lab_pin.sym} 220 630 0 0 {name=l1046 lab=ta}
C {lab_pin.sym} 220 600 0 0 {name=l1047 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l1048 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l1049 lab=da}
C {lab_pin.sym} 420 630 0 0 {name=l1050 lab=da}
C {lab_pin.sym} 420 600 0 0 {name=l1051 lab=vdd}
C {lab_pin.sym} 620 570 0 0 {name=l1052 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l1053 lab=da}
C {lab_pin.sym} 620 630 0 0 {name=l1054 lab=e}
C {lab_pin.sym} 620 600 0 0 {name=l1055 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l1056 lab=d0}
C {lab_pin.sym} -20 900 0 0 {name=l1057 lab=ina}
C {lab_pin.sym} 20 930 0 0 {name=l1058 lab=sgr}
C {lab_pin.sym} 20 900 0 0 {name=l1059 lab=vss}
C {lab_pin.sym} 200 930 0 0 {name=l1060 lab=sgr}
C {lab_pin.sym} 200 870 0 0 {name=l1061 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l1062 lab=vss}
C {lab_pin.sym} 420 870 0 0 {name=l1063 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l1064 lab=d0}
C {lab_pin.sym} 420 930 0 0 {name=l1065 lab=d0}
C {lab_pin.sym} 420 900 0 0 {name=l1066 lab=vdd}
C {lab_pin.sym} 620 870 0 0 {name=l1067 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l1068 lab=d0}
C {lab_pin.sym} 620 930 0 0 {name=l1069 lab=e}
C {lab_pin.sym} 620 900 0 0 {name=l1070 lab=vdd}
C {lab_pin.sym} 820 870 0 0 {name=l1071 lab=e}
C {lab_pin.sym} 780 900 0 0 {name=l1072 lab=sr}
C {lab_pin.sym} 820 930 0 0 {name=l1073 lab=sgs}
C {lab_pin.sym} 820 900 0 0 {name=l1074 lab=vss}
C {lab_pin.sym} 1000 930 0 0 {name=l1075 lab=sgs}
C {lab_pin.sym} 1000 870 0 0 {name=l1076 lab=vss}
C {lab_pin.sym} 980 900 0 0 {name=l1077 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l1078 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l1079 lab=e}
C {lab_pin.sym} 1220 930 0 0 {name=l1080 lab=sr}
C {lab_pin.sym} 1220 900 0 0 {name=l1081 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MAPD
L=%pair.l%
W=%pair.w_finger%
nf=1
mult=%pair.dummies%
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MAND
L=%pair.l%
W=%pair.w_finger%
nf=1
mult=%pair.dummies%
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
C {lab_pin.sym} 820 570 0 0 {name=l1300 lab=ta}
C {lab_pin.sym} 780 600 0 0 {name=l1301 lab=agc}
C {lab_pin.sym} 820 630 0 0 {name=l1302 lab=ta}
C {lab_pin.sym} 820 600 0 0 {name=l1303 lab=vss}
C {lab_pin.sym} 1020 570 0 0 {name=l1304 lab=ta}
C {lab_pin.sym} 980 600 0 0 {name=l1305 lab=ina}
C {lab_pin.sym} 1020 630 0 0 {name=l1306 lab=ta}
C {lab_pin.sym} 1020 600 0 0 {name=l1307 lab=vss}
C {lab_pin.sym} 0 1170 0 0 {name=l1400 lab=ragc_1}
C {lab_pin.sym} 0 1230 0 0 {name=l1401 lab=agc}
C {lab_pin.sym} -20 1200 0 0 {name=l1402 lab=vss}
C {lab_pin.sym} 200 1170 0 0 {name=l1403 lab=ragc_2}
C {lab_pin.sym} 200 1230 0 0 {name=l1404 lab=ragc_1}
C {lab_pin.sym} 180 1200 0 0 {name=l1405 lab=vss}
C {lab_pin.sym} 400 1170 0 0 {name=l1406 lab=out}
C {lab_pin.sym} 400 1230 0 0 {name=l1407 lab=ragc_2}
C {lab_pin.sym} 380 1200 0 0 {name=l1408 lab=vss}
C {lab_pin.sym} 0 1470 0 0 {name=l1409 lab=agc}
C {lab_pin.sym} 0 1530 0 0 {name=l1410 lab=roff_1}
C {lab_pin.sym} -20 1500 0 0 {name=l1411 lab=vss}
C {lab_pin.sym} 200 1470 0 0 {name=l1412 lab=roff_1}
C {lab_pin.sym} 200 1530 0 0 {name=l1413 lab=roff_2}
C {lab_pin.sym} 180 1500 0 0 {name=l1414 lab=vss}
C {lab_pin.sym} 400 1470 0 0 {name=l1415 lab=roff_2}
C {lab_pin.sym} 400 1530 0 0 {name=l1416 lab=roff_3}
C {lab_pin.sym} 380 1500 0 0 {name=l1417 lab=vss}
C {lab_pin.sym} 600 1470 0 0 {name=l1418 lab=roff_3}
C {lab_pin.sym} 600 1530 0 0 {name=l1419 lab=roff_4}
C {lab_pin.sym} 580 1500 0 0 {name=l1420 lab=vss}
C {lab_pin.sym} 800 1470 0 0 {name=l1421 lab=roff_4}
C {lab_pin.sym} 800 1530 0 0 {name=l1422 lab=roff_5}
C {lab_pin.sym} 780 1500 0 0 {name=l1423 lab=vss}
C {lab_pin.sym} 1000 1470 0 0 {name=l1424 lab=roff_5}
C {lab_pin.sym} 1000 1530 0 0 {name=l1425 lab=roff_6}
C {lab_pin.sym} 980 1500 0 0 {name=l1426 lab=vss}
C {lab_pin.sym} 1200 1470 0 0 {name=l1427 lab=roff_6}
C {lab_pin.sym} 1200 1530 0 0 {name=l1428 lab=roff_7}
C {lab_pin.sym} 1180 1500 0 0 {name=l1429 lab=vss}
C {lab_pin.sym} 0 1770 0 0 {name=l1430 lab=roff_7}
C {lab_pin.sym} 0 1830 0 0 {name=l1431 lab=roff_8}
C {lab_pin.sym} -20 1800 0 0 {name=l1432 lab=vss}
C {lab_pin.sym} 200 1770 0 0 {name=l1433 lab=roff_8}
C {lab_pin.sym} 200 1830 0 0 {name=l1434 lab=roff_9}
C {lab_pin.sym} 180 1800 0 0 {name=l1435 lab=vss}
C {lab_pin.sym} 400 1770 0 0 {name=l1436 lab=roff_9}
C {lab_pin.sym} 400 1830 0 0 {name=l1437 lab=roff_10}
C {lab_pin.sym} 380 1800 0 0 {name=l1438 lab=vss}
C {lab_pin.sym} 600 1770 0 0 {name=l1439 lab=roff_10}
C {lab_pin.sym} 600 1830 0 0 {name=l1440 lab=roff_11}
C {lab_pin.sym} 580 1800 0 0 {name=l1441 lab=vss}
C {lab_pin.sym} 800 1770 0 0 {name=l1442 lab=roff_11}
C {lab_pin.sym} 800 1830 0 0 {name=l1443 lab=roff_12}
C {lab_pin.sym} 780 1800 0 0 {name=l1444 lab=vss}
C {lab_pin.sym} 1000 1770 0 0 {name=l1445 lab=roff_12}
C {lab_pin.sym} 1000 1830 0 0 {name=l1446 lab=roff_13}
C {lab_pin.sym} 980 1800 0 0 {name=l1447 lab=vss}
C {lab_pin.sym} 1200 1770 0 0 {name=l1448 lab=roff_13}
C {lab_pin.sym} 1200 1830 0 0 {name=l1449 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l1450 lab=vss}
C {lab_pin.sym} 600 1170 0 0 {name=l1451 lab=ragi_1}
C {lab_pin.sym} 600 1230 0 0 {name=l1452 lab=ina}
C {lab_pin.sym} 580 1200 0 0 {name=l1453 lab=vss}
C {lab_pin.sym} 800 1170 0 0 {name=l1454 lab=in}
C {lab_pin.sym} 800 1230 0 0 {name=l1455 lab=ragi_1}
C {lab_pin.sym} 780 1200 0 0 {name=l1456 lab=vss}
C {lab_pin.sym} 1000 1170 0 0 {name=l1457 lab=rref_1}
C {lab_pin.sym} 1000 1230 0 0 {name=l1458 lab=nr}
C {lab_pin.sym} 980 1200 0 0 {name=l1459 lab=vss}
C {lab_pin.sym} 1200 1170 0 0 {name=l1460 lab=vdd}
C {lab_pin.sym} 1200 1230 0 0 {name=l1461 lab=rref_1}
C {lab_pin.sym} 1180 1200 0 0 {name=l1462 lab=vss}
