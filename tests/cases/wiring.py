"""An extracted netlist for the wiring report, with the figures each net must get (fF)."""

from pathlib import Path

CELL = "tarps_case_wiring"

# in has two pieces, n1 a piece and its own name, n2 no capacitor at all; x1_n3 is n3 inside an instance, and
# x1_n4 and x2_n4 are two nets that the name n4 could mean
NETLIST = f"""* {CELL}, extracted by Magic
.subckt {CELL} in out vdd vss
X0 n1__label1xt0 in__label0xt3 vss__label2xt0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.15
X1 n1 vdd__label3xt0 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.35
X2 n2 out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 x1_n3 x1_n4 x2_n4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Rw0 in in__label0xt3 12.5
Rw1 n1 n1__label1xt0 3.2
Cw0 in__label0xn1 vss 1e-15
Cw1 in__label0xt3 n1__label1xt0 0.5f
Cw2 n1 vss__label2xt0 2e-15
Cw3 in in__label0xn1 0.25e-15
Cw4 x1_n3 vss 4e-15
Cw5 out vss 1.5e-15
C0 n2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rfloat0 untied_substrate 0 1e15
.ends {CELL}
"""
FIGURES = {"in": 1.75, "n1": 2.5, "n2": 0, "n3 (x1_n3)": 4, "out": 1.5, "vss": 8.5}
TOTAL = 9.25


def write(folder, text=NETLIST):
    path = Path(folder) / f"{CELL}.spice"
    path.write_text(text)
    return path
