"""Netlists for the study's splice: a hierarchical schematic and Magic-style extractions of its signal path."""

SCHEMATIC = """* tarps_tia
.subckt tarps_tia_signal in out e vdd vss
XM1 n1 in s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 m=20
RSTRAP out fsrc sky130_fd_pr__res_generic_m1 W=2 L=2 m=1
.ends
.subckt tarps_tia_control in out agc e vdd vss
XMAP da agc ta vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 m=4
.ends
.subckt tarps_tia in out agc vdd vss
xsig in out e vdd vss tarps_tia_signal
xctl in out agc e vdd vss tarps_tia_control
.ends
"""

EXTRACTED = """* tarps_tia_signal, extracted by Magic
.subckt tarps_tia_signal in out e vdd vss
X0 n1 in s1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.15
R86 fsrc out sky130_fd_pr__res_generic_m1 w=2 l=2
Cw4 fsrc n3 1.41305e-14
.ends tarps_tia_signal
"""

# the extraction with its ports in another order
TURNED = EXTRACTED.replace("in out e vdd vss", "out in e vdd vss")

# the extraction cut off before its .ends
CUT = EXTRACTED.replace(".ends tarps_tia_signal\n", "")


def square(task):
    """A task for the study's pool: its square, or a failure for a negative number."""
    if task < 0:
        raise ValueError(f"{task} is negative")
    return task * task


# a limits file with the judged rows, the pm row without a bound
LIMITS = """
[[spec]]
name = "zt"
figure = "ac.zt_ohm"
min = 2500

[[spec]]
name = "pm"
figure = "stb.pm_deg"
"""
