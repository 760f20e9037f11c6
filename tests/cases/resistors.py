"""Netlists for the resistor check: a schematic in xschem's form and its extraction in Magic's."""

from dataclasses import dataclass, replace
from pathlib import Path

CELL = "tarps_case_res"

SCHEMATIC = f"""* {CELL}: xschem netlist with params.toml
.subckt {CELL} a b c vss
*.iopin a
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 L=2 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1
XR3 c n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
XR4 n1 a vss sky130_fd_pr__res_xhigh_po_0p35
+ L=10 mult=1 m=1
XP1 c vss vss sky130_fd_pr__res_xhigh_po_5p73 L=1 mult=1 m=1
XP2 c vss vss sky130_fd_pr__res_xhigh_po_5p73 L=1.5 mult=1 m=1
RSTRAP a c sky130_fd_pr__res_generic_m1 W=2 L=2 m=1
XM1 b c vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 m=1
.ends
.end
"""


@dataclass(frozen=True)
class Body:
    """One extracted body, its terminals in Magic's order."""
    model: str
    length: float
    ends: tuple
    width: float | None = None  # res_generic_m1 only
    letter: str = "X"


# Magic's extraction of SCHEMATIC: ends swapped on some, XR3 and XR4 through an unnamed net, one end a piece of it
BODIES = [
    Body("sky130_fd_pr__res_xhigh_po_0p69", 2, ("b", "a")),
    Body("sky130_fd_pr__res_xhigh_po_0p69", 4, ("b", "c")),
    Body("sky130_fd_pr__res_xhigh_po_0p35", 10, ("net_0_1_2", "c")),
    Body("sky130_fd_pr__res_xhigh_po_0p35", 10, ("a", "net_0_1_2__a_0_538t0")),
    Body("sky130_fd_pr__res_xhigh_po_5p73", 1.5, ("vss", "c")),
    Body("sky130_fd_pr__res_xhigh_po_5p73", 1, ("c", "vss")),
    Body("sky130_fd_pr__res_generic_m1", 2, ("c", "a"), width=2, letter="R"),
]
NAMES = {0: "XR1", 1: "XR2", 2: "XR3+XR4", 3: "XR3+XR4", 4: "XP2", 5: "XP1", 6: "RSTRAP"}


def node(net, index):
    """A piece of a port net, as Magic names the ones at a device terminal."""
    return f"{net}__label{'abc'.index(net)}xt{index}" if net in "abc" else net


def extracted(bodies=None):
    bodies = BODIES if bodies is None else bodies
    lines = [f"* {CELL}, extracted by Magic", f".subckt {CELL} a b c vss"]
    for index, body in enumerate(bodies):
        ends = " ".join(node(net, index) for net in body.ends)
        if body.letter == "R":
            lines.append(f"R{index} {ends} {body.model} w={body.width:g} l={body.length:.9g}")
        else:
            lines.append(f"X{index} {ends} vss__label3xt{index} {body.model} l={body.length:.9g}")
    lines.append("X9 c__label2xt9 b__label1xt9 vss__label3xt9 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 "
                 "as=1.14 ps=8.57 w=4 l=0.15")
    lines += ["Rw0 a a__label0xt0 0.0647857", "Rw1 net_0_1_2 net_0_1_2__a_0_538t0 3.33963",
              "Cw0 a__label0xt0 vss 1.7465e-16", "Cw1 b__label1xt1 net_0_1_2 1.593e-17",
              "Rfloat0 net_0_0_32_m1 0 1e15", f".ends {CELL}"]
    return "\n".join(lines) + "\n"


def changed(index, **values):
    """BODIES with one body's fields replaced."""
    bodies = list(BODIES)
    bodies[index] = replace(bodies[index], **values)
    return bodies


def write(folder, schematic=SCHEMATIC, bodies=None, text=None):
    """(schematic path, extracted path) in folder, the extraction from bodies or given as text."""
    folder = Path(folder)
    (folder / "schematic").mkdir(exist_ok=True)
    (folder / "extracted").mkdir(exist_ok=True)
    paths = folder / "schematic" / f"{CELL}.spice", folder / "extracted" / f"{CELL}.spice"
    paths[0].write_text(schematic)
    paths[1].write_text(extracted(bodies) if text is None else text)
    return paths
