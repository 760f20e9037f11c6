"""A small TIA netlist in the forms a bench meets: two sheets, signoff's flat extraction, the old single sheet, and
one whose inner nets Magic named itself."""

SIGNAL_PORTS = ["in", "out", "e", "vdd", "vss"]
CONTROL_PORTS = ["in", "out", "agc", "e", "vdd", "vss"]

SIGNAL = [
    "XM1 n1 in s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.56 as=1.248 pd=4.28",
    "+ ps=5.024 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=20 m=20",
    "XR1 n1 vdd vss sky130_fd_pr__res_xhigh_po_5p73 L=2.29 mult=1 m=1",
    "XRS1 vss s1 vss sky130_fd_pr__res_xhigh_po_5p73 L=0.665 mult=1 m=1",
    "XM2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=10 m=10",
    "XM3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=6 m=6",
    "XMF vdd n3 fsrc vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 mult=32 m=32",
    "RSTRAP out fsrc sky130_fd_pr__res_generic_m1 W=2 L=2 m=1",
    "XMA1 out g1 in vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 mult=8 m=8",
    "XMA2 n2 g2 n1 vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 mult=1 m=1",
    "XMA3 n1 g3 in vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 mult=2 m=2",
    "XRBP g1 e vss sky130_fd_pr__res_xhigh_po_0p35 L=14.725 mult=1 m=1",
    "XRBP2 g2 e vss sky130_fd_pr__res_xhigh_po_0p35 L=14.725 mult=1 m=1",
    "XRBP3 g3 e vss sky130_fd_pr__res_xhigh_po_0p35 L=14.725 mult=1 m=1",
]
SIGNAL_INNER = ["n1", "n2", "n3", "s1", "fsrc", "g1", "g2", "g3"]

CONTROL = [
    "XRAGC1 agc ragc_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=28.84 mult=1 m=1",
    "XRAGC2 ragc_1 ragc_2 vss sky130_fd_pr__res_xhigh_po_0p35 L=28.84 mult=1 m=1",
    "XRAGC3 ragc_2 out vss sky130_fd_pr__res_xhigh_po_0p35 L=28.84 mult=1 m=1",
    "XRAGI1 ina ragi_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=36.775 mult=1 m=1",
    "XRAGI2 ragi_1 in vss sky130_fd_pr__res_xhigh_po_0p35 L=36.775 mult=1 m=1",
    "XRREF1 nr rref_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=33.1 mult=1 m=1",
    "XRREF2 rref_1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 L=33.1 mult=1 m=1",
    "XMTA ta nr vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=2 m=2",
    "XMAP da agc ta vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=4 m=4",
    "XMAN vdd ina ta vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=4 m=4",
    "XMPE e da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=2 m=2",
    "XMGR d0 ina sgr vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 mult=1 m=1",
    "XRGR sgr vss vss sky130_fd_pr__res_xhigh_po_0p35 L=14.725 mult=1 m=1",
    "XMGS e sr sgs vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 mult=1 m=1",
    "XRGS sgs vss vss sky130_fd_pr__res_xhigh_po_0p35 L=14.725 mult=1 m=1",
    "XMRF vdd e sr vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 mult=4 m=4",
]
CONTROL_INNER = ["ina", "nr", "ta", "da", "d0", "sgr", "sr", "sgs", "ragc_1", "ragc_2", "ragi_1", "rref_1"]

TOP = ["xsig in out e vdd vss tarps_tia_signal", "xctl in out agc e vdd vss tarps_tia_control"]


def _renamed(lines, names):
    out = []
    for line in lines:
        words = line.split()
        out.append(" ".join(names.get(word, word) for word in words))
    return out


def _cell(name, ports, lines):
    return [f".subckt {name} {' '.join(ports)}"] + lines + [".ends"]


HIERARCHICAL = "\n".join(["* tarps_tia: two sheets, as tarps.netlist writes it"]
                         + _cell("tarps_tia_signal", SIGNAL_PORTS, SIGNAL)
                         + _cell("tarps_tia_control", CONTROL_PORTS, CONTROL)
                         + _cell("tarps_tia", ["in", "out", "agc", "vdd", "vss"], TOP) + [".end"]) + "\n"

# signoff extracts the top flat, each sheet's own nets after its instance's name
FLATTENED = "\n".join(["* tarps_tia extracted flat"] + _cell("tarps_tia", ["in", "out", "agc", "vdd", "vss"],
    _renamed(SIGNAL, {net: f"xsig_{net}" for net in SIGNAL_INNER})
    + _renamed(CONTROL, {net: f"xctl_{net}" for net in CONTROL_INNER}))) + "\n"

FLAT = "\n".join(["* tarps_tia on one sheet"]
                 + _cell("tarps_tia", ["in", "out", "agc", "vdd", "vss"], SIGNAL + CONTROL) + [".end"]) + "\n"

# Magic's own names for the inner nets, where no label was drawn
UNLABELLED = {net: f"net_{index}" for index, net in enumerate(SIGNAL_INNER + CONTROL_INNER + ["e"])}
RENAMED = "\n".join(["* tarps_tia extracted with unlabelled nets"]
                    + _cell("tarps_tia", ["in", "out", "agc", "vdd", "vss"], _renamed(SIGNAL + CONTROL, UNLABELLED)))
RENAMED += "\n"
