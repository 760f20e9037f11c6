"""Netlists around the TIA's follower strap, and a small loop of ideal elements for the probe."""

import numpy as np

STRAP = "R1 fsrc out sky130_fd_pr__res_generic_m1 W=1 L=2 mult=1 m=1"

SCHEMATIC = f"""* tarps_tia: xschem netlist of blocks/tia/tia.sch with params.toml, by tarps.netlist
.subckt tarps_bias vdd vss nbias
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 mult=1 m=1
R9 vdd nbias sky130_fd_pr__res_generic_m1 W=1 L=2 mult=1 m=1
.ends
.subckt tarps_tia in out agc vdd vss
*.ipin in
*.opin out
XM1 gate in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 as=0.58 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=30 m=30
XM2 gate agc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 mult=4 m=4
XM3 vdd gate fsrc vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 mult=32 m=32
{STRAP}
XRF out in vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XM4 fsrc nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 mult=8 m=8
x1 vdd vss nbias tarps_bias
.ends
.end
"""

SUBCIRCUIT = "XR1 fsrc out sky130_fd_pr__res_generic_m1 W=1 L=2 mult=1 m=1"

CONTINUED = "R1 fsrc\n+ out sky130_fd_pr__res_generic_m1\n+ W=1 L=2 mult=1 m=1"

EXTRACTED = """* NGSPICE file created from tarps_tia.ext - technology: sky130A

.subckt tarps_tia in out agc vdd vss
X0 net_0_2_69 in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=8.58 as=0.58 ps=8.58 w=4 l=0.15
X1 net_0_2_69 agc vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 vdd net_0_2_69 net_3_1_12 vss sky130_fd_pr__nfet_03v3_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
R0 out net_3_1_12 sky130_fd_pr__res_generic_m1 w=0.14 l=0.14
X3 out in vss sky130_fd_pr__res_high_po_0p35 l=20
C0 out vss 0.2f
C1 net_0_2_69 vss 1.1f
.ends
"""

LABELLED = EXTRACTED.replace("R0 out ", "R0 out__label1xt0 ").replace("X3 out ", "X3 out__label1xt0 ")

# Ideal stand-in for the TIA: inverting gain A, two buffered RC poles, the
# strap between the second pole's node (source R2) and out, and Rf back to in.
# Rin sits outside, in the testbench, so the load seen by the probe is Rf + Rin.
A = 100.0
R1, C1 = 1e3, 1.6e-12
R2, C2 = 1e3, 0.16e-12
RF, RIN = 2e3, 1e3

IDEAL = f"""* ideal stand-in
.subckt tarps_tia in out agc vdd vss
E1 a vss vss in {A}
R1 a b {R1}
C1 b vss {C1}
E2 c vss b vss 1
R2 c fsrc {R2}
C2 fsrc vss {C2}
Rstrap fsrc out sky130_fd_pr__res_generic_m1 w=1 l=2
Rf out in {RF}
.ends
"""

BENCH = f"""ideal loop through the probe
Rin in 0 {RIN}
Vdd vdd 0 1.5
Vagc agc 0 0.9
X1 in out agc vdd 0 probe_follower probe_out tarps_tia_probed
"""


def loop_gain(freq):
    """Return ratio of E1 for the loop above."""
    s = 2j * np.pi * np.asarray(freq, float)
    load = RF + RIN
    shunt = load / (1 + s * C2 * load)
    return A / (1 + s * R1 * C1) * shunt / (R2 + shunt) * RIN / load

# the same stand-in with its loop in a sheet of its own below the top
IDEAL_SHEETS = IDEAL.replace(".subckt tarps_tia ", ".subckt tarps_tia_signal ") + """
.subckt tarps_tia in out agc vdd vss
xsig in out agc vdd vss tarps_tia_signal
.ends
"""
