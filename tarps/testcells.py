"""The primitive test cells: each device in its own p-tap ring, and its schematic from the same entry."""

import importlib.util
from pathlib import Path

from . import devices, rings, tech

ROOT = Path(__file__).resolve().parent.parent
MARGIN = {"nfet_01v8_lvt": 400, "res_xhigh_po": 600}


def load(path=ROOT / "cells" / "cells.py"):
    spec = importlib.util.spec_from_file_location("cells_list", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CELLS


def draw(lib, name, kind, params):
    top, new = lib.cell(name)
    if not new:
        raise ValueError(f"{name} is listed twice")
    if kind == "ptap_ring":
        _, ring = rings.ptap_ring(lib, params["inner"], params["width"])
        ring_cell, _ = rings.ptap_ring(lib, params["inner"], params["width"])
        lib.place(top, ring_cell)
        lib.pin(top, "met1", "VSS", ring["bottom"])
        return top
    if kind == "nfet_01v8_lvt":
        device, ports = devices.nfet_01v8_lvt(lib, **params)
        names = {"d": ("met2", "D"), "s": ("met2", "S"), "g": ("met1", "G")}
    elif kind == "res_xhigh_po":
        device, ports = devices.res_xhigh_po(lib, **params)
        names = {"a": ("met1", "A"), "b": ("met1", "B")}
    else:
        raise ValueError(f"{name}: no generator {kind!r}")
    lib.place(top, device)
    extent = lib.bbox(device, ["diff", "poly", "li", "met1", "met2"])
    ring_cell, ring = rings.ptap_ring(lib, rings.around(extent, MARGIN[kind]))
    lib.place(top, ring_cell)
    if kind == "res_xhigh_po":
        # the resistor's psdm and the ring's would stand closer than nsd.2, so one box covers both
        implant = tech.rule("nsd.5a")
        x1, y1, x2, y2 = ring["outer"]
        lib.box(top, "psdm", x1 - implant, y1 - implant, x2 + implant, y2 + implant)
    for key, (metal, text) in names.items():
        lib.pin(top, metal, text, ports[key])
    lib.pin(top, "met1", "VSS", ring["bottom"])
    return top


def schematic(name, kind, params):
    """SPICE of the cell from its list entry, written without reading the layout."""
    lines = [f"* {name}: written by tarps.testcells from cells/cells.py"]
    if kind == "ptap_ring":
        lines += [f".subckt {name} VSS", ".ends"]
    elif kind == "nfet_01v8_lvt":
        lines += [f".subckt {name} D G S VSS",
                  f"XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w={params['w']:g} l={params['l']:g} m={params['fingers']}",
                  ".ends"]
    elif kind == "res_xhigh_po":
        width = f"{params['w']:.2f}".replace(".", "p")
        count = params["segments"]
        nodes = ["A"] + [f"n{index}" for index in range(1, count)] + ["B"]
        lines.append(f".subckt {name} A B VSS")
        for index in range(count):
            lines.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} VSS "
                         f"sky130_fd_pr__res_xhigh_po_{width} l={params['l']:g}")
        lines.append(".ends")
    else:
        raise ValueError(f"{name}: no generator {kind!r}")
    return "\n".join(lines) + "\n"
