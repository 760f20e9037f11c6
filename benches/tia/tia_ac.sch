v {xschem version=3.4.5 file_version=1.2
* TIA ac bench drawn on the block symbol; python3 -m tarps.benchsheet adds the models, the block's netlist and the
* analysis of ac.sp
}
G {}
K {}
V {}
S {}
E {}
T {photodiode} -350 90 0 0 0.2 0.2 {}
T {load} 210 90 0 0 0.2 0.2 {}
N -320 0 -240 0 {lab=in}
N -240 0 -120 0 {lab=in}
N 120 0 240 0 {lab=out}
N -120 60 -140 60 {lab=GND}
N -140 60 -140 80 {lab=GND}
C {tia/tia.sym} 0 0 0 0 {name=x1}
C {isource.sym} -320 30 0 0 {name=Iin value="dc 0 ac 1"}
C {capa.sym} -240 30 0 0 {name=Cpd
m=1
value=0.6p}
C {capa.sym} 240 30 0 0 {name=Cload
m=1
value=100f}
C {vsource.sym} -460 30 0 0 {name=Vdd value=1.5 savecurrent=false}
C {gnd.sym} -320 60 0 0 {name=l1 lab=GND}
C {gnd.sym} -240 60 0 0 {name=l2 lab=GND}
C {gnd.sym} 240 60 0 0 {name=l3 lab=GND}
C {gnd.sym} -460 60 0 0 {name=l4 lab=GND}
C {gnd.sym} -140 80 0 0 {name=l5 lab=GND}
C {lab_pin.sym} -120 0 0 0 {name=p1 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 0 0 1 {name=p2 sig_type=std_logic lab=out}
C {lab_pin.sym} -120 20 0 0 {name=p3 sig_type=std_logic lab=agc}
C {lab_pin.sym} -120 40 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 0 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {code_shown.sym} -460 140 0 0 {name=start only_toplevel=true value="* the ac deck's start, its inner nets named in the schematic's hierarchy
.nodeset v(in)=0.75 v(out)=0.75 v(x1.xsig.n1)=0.8 v(x1.xsig.n2)=0.8 v(x1.xsig.n3)=0.75 v(x1.xsig.fsrc)=0.75
+ v(x1.xctl.ina)=0.75 v(agc)=0.6 v(x1.e)=0.55 v(x1.xctl.sr)=0.75"}
