v {xschem version=3.4.5 file_version=1.2
* written by python3 -m tarps.symbol from postamp_bias.sch; rerun it after changing the sheet's pins
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=in dir=in}
T {in} -95 -6 0 0 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ref dir=out}
T {ref} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=nb dir=out}
T {nb} 95 14 0 1 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
T {vdd} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
T {vss} -95 34 0 0 0.2 0.2 {}
T {@symname} -100 -50 0 0 0.3 0.3 {}
T {@name} -100 65 0 0 0.2 0.2 {}
