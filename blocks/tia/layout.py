# tarps_tia: the signal path and the AGC control, each in its own p-tap ring, sized from params.toml like the schematic
import importlib.util
import tomllib
from pathlib import Path

from tarps import capacitors, mos, resistors, rings, tech
from tarps.contacts import snap
from tarps.route import Block, middle, pad, shift

HERE = Path(__file__).resolve().parent

# resistor widths of the schematic's symbols (um)
LOAD_W = 5.73
BIAS_W = 0.69
FEEDBACK_W = 0.69
GATE_W = 0.35

LINK = 1500  # nm, under 3 um so that no wide met1 forms (m1.3ab)
GAP = 2200  # between stage columns, where the stage outputs run down to the next gate
LOAD_GAP = 600  # drain bus to load resistor
SOURCE_GAP = 1500  # source bus to source resistor poly, below the gate bar
RAIL = 2000  # supply rail height
PAD = 600  # via stack pad


def load_values(params):
    return tomllib.loads(Path(params).read_text())


def sibling(name):
    spec = importlib.util.spec_from_file_location(f"tia_{name}", HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


control = sibling("control")

# the sheets drawn as cells of their own, and the pair that the centroid check reads
SHEETS = ("tarps_tia_signal", "tarps_tia_control")
PAIRS = (control.PAIR_CELL,)


def draw(lib, params=HERE / "params.toml"):
    return drawn(lib, params).cell


def signal_path(lib, values):
    """The signal path's cell and its places."""
    block = Block(lib, "tarps_tia_signal")
    stages = [values[f"stage{index}"] for index in (1, 2, 3)]

    def lvt(section, gate="bottom"):
        return mos.nfet_01v8_lvt(lib, section["w_finger"], section["l"], section["fingers"], gate)

    def nvt(section, gate="bottom"):
        return mos.nfet_03v3_nvt(lib, section["w_finger"], section["l"], section["fingers"], gate)

    def res(width, length):
        return resistors.res_xhigh_po(lib, width, length)

    # gain stages in signal order, each with its load above and source resistor below
    x, fets, loads, sources = 0, [], [], []
    load_y = None
    for index, stage in enumerate(stages):
        made = lvt(stage)
        fet = block.put(made, x, 0, f"stage {index + 1}")
        fets.append(fet)
        centre = middle(fet["d"])[0]
        load = res(LOAD_W, stage["load_l"])
        load_x = snap(centre - load[1]["size"][2] / 2)
        load_y = fet["d"][3] + LOAD_GAP
        loads.append(block.put(load, load_x, load_y, f"stage {index + 1}"))
        count = 2 if index == 0 else 1
        source = res(LOAD_W, stage["source_l"])
        height = source[1]["size"][3]
        width = source[1]["size"][2]
        spread = width + 1300
        first = snap(centre - (count * width + (count - 1) * 1300) / 2)
        placed = [block.put(source, first + number * spread, fet["g"][1] - SOURCE_GAP - height, f"stage {index + 1}")
                  for number in range(count)]
        sources.append((fet, placed))
        right = lib.bbox(made[0])[2] + x
        x = right + GAP + 125

    # follower, and the bias and sink beside and below it
    follower = block.put(nvt(values["follower"]), x, 0, "MF")
    fets.append(follower)

    # stage outputs down to the next gate
    for fet, following in zip(fets, fets[1:]):
        column = snap((fet["s"][2] + following["s"][0]) / 2)
        drain = fet["d"]
        block.wire("met1", [(drain[2] - 200, snap((drain[1] + drain[3]) / 2)), (column, snap((drain[1] + drain[3]) / 2))],
                   drain[3] - drain[1])
        gate = following["g"]
        level = snap((gate[1] + gate[3]) / 2)
        block.wire("met1", [(column, snap((drain[1] + drain[3]) / 2)), (column, level)], 400)
        block.wire("met1", [(column, level), (gate[0] + 200, level)], gate[3] - gate[1])

    # loads to their drains and up to the vdd rail
    rail_y = max(load["b"][3] for load in loads) + 1000
    for fet, load in zip(fets, loads):
        centre = middle(load["a"])[0]
        block.box("met1", centre - LINK // 2, fet["d"][3] - 100, centre + LINK // 2, load["a"][3])
        block.box("met1", centre - LINK // 2, load["b"][1], centre + LINK // 2, rail_y)
    drain = follower["d"]
    for x in range(drain[0], drain[2] - LINK + 1, 2 * LINK):
        block.box("met1", x, drain[3] - 100, x + LINK, rail_y)

    # source resistors: top heads up to the source bus on met2, bottom heads down to the vss rail
    vss_y = min(resistor["a"][1] for _, placed in sources for resistor in placed) - 1500
    for fet, placed in sources:
        for resistor in placed:
            head = resistor["b"]
            left, right = max(head[0], fet["s"][0]), min(head[2], fet["s"][2])
            block.box("met2", left, head[3] - PAD, right, fet["s"][1] + 100)
            block.stack((left, head[3] - PAD, right, head[3]), "met1", "met2")
            centre = middle(resistor["a"])[0]
            block.box("met1", centre - LINK // 2, vss_y, centre + LINK // 2, resistor["a"][3])

    places = {"fets": fets, "loads": loads, "sources": sources, "rail_y": rail_y, "vss_y": vss_y}
    follower_parts(block, values, places)
    feedback_parts(block, values, places)
    gate_parts(block, values, places)
    in_column(block, places)
    enclose(block, places)
    return block, places


def source_to_rail(block, bus, x, vss_y):
    """A source bus (met2) down to the vss rail: met2 below the bus, a stack, and met1 on to the rail."""
    stack_box = (x, bus[1] - 800, x + PAD, bus[1] - 200)
    block.box("met2", x, stack_box[1], x + PAD, bus[1] + 100)
    block.stack(stack_box, "met1", "met2")
    block.box("met1", x, vss_y - RAIL // 2, x + PAD, stack_box[3])


def follower_parts(block, values, places):
    lib = block.lib
    follower = places["fets"][3]
    rail_y, vss_y = places["rail_y"], places["vss_y"]
    sink = values["sink"]
    made = mos.nfet_01v8_lvt(lib, sink["w_finger"], sink["l"], sink["fingers"], "bottom")
    drain_top = follower["s"][1] - 1000
    sink_x = follower["s"][2] - 6000
    sink_fet = block.put(made, sink_x, drain_top - made[1]["d"][3], "MS")

    # sink drain up to the follower source
    drain = sink_fet["d"]
    block.box("met2", drain[0], drain[1], drain[2], follower["s"][1] + 100)
    block.stack(drain, "met1", "met2")
    source_to_rail(block, sink_fet["s"], sink_fet["s"][0] + 200, vss_y)

    # probe strap between the follower source and out
    strap = values["strap"]
    made = resistors.res_generic_m1(lib, strap["w"], strap["l"])
    strap_x = sink_x - 4000
    ends = block.put(made, strap_x, drain_top - made[1]["size"][3], "strap")
    upper = ends["b"]
    block.box("met2", upper[0], upper[1], upper[2], follower["s"][1] + 100)
    block.stack(upper, "met1", "met2")
    lower = ends["a"]
    out_box = (lower[0], lower[1] - PAD, lower[2], lower[1])
    block.box("met1", *out_box)
    block.stack(out_box, "met1", "met3")

    # bias: diode-connected device under its resistor, beside the follower
    bias = values["bias"]
    made = mos.nfet_01v8_lvt(lib, bias["w_finger"], bias["l"], bias["fingers"], "bottom")
    bias_x = follower["s"][2] + 1800
    diode = block.put(made, bias_x, 0, "MB")
    resistor = resistors.res_xhigh_po(lib, BIAS_W, bias["load_l"])
    centre = middle(diode["d"])[0]
    load = block.put(resistor, snap(centre - resistor[1]["size"][2] / 2), diode["d"][3] + LOAD_GAP, "MB")
    block.box("met1", load["a"][0], diode["d"][1], load["a"][2], load["a"][3])
    block.box("met1", load["b"][0], load["b"][1], load["b"][2], rail_y)

    # nb: gate to drain beside the diode, and down to the sink's gate
    side = lib.bbox(made[0])[2] + bias_x + 800
    gate_y = middle(diode["g"])[1]
    drain_y = middle(diode["d"])[1]
    sink_gate_y = middle(sink_fet["g"])[1]
    strap = diode["g"][3] - diode["g"][1]
    block.wire("met1", [(diode["g"][2] - 100, gate_y), (side, gate_y)], strap)
    block.wire("met1", [(side, gate_y), (side, drain_y), (diode["d"][2] - 100, drain_y)], 300)
    block.wire("met1", [(side, gate_y), (side, sink_gate_y)], 300)
    block.wire("met1", [(side, sink_gate_y), (sink_fet["g"][2] - 100, sink_gate_y)], strap)

    # diode source down to the rail on met2, past the nb wire
    source = diode["s"]
    block.box("met2", source[0], vss_y - RAIL // 2, source[2], source[1] + 100)
    block.stack((source[0] - 200, vss_y - RAIL // 2 - PAD // 2, source[0] + 400, vss_y - RAIL // 2 + PAD // 2),
                "met1", "met2")

    places.update({"out": out_box, "sink": sink_fet, "diode": diode, "bias_load": load, "right": side + 1000})


IN_X = -2300  # centre of the met3 column that carries in down the left side
G1_X = -1000  # centre of the met2 column that joins MAGC1's gate to MCX's
OUT_W = 800


def feedback_parts(block, values, places):
    """MAGC1 and Rf from out back to in, below the stages, with MCX and its capacitor under them."""
    lib = block.lib
    vss_y = places["vss_y"]
    out_y = vss_y - RAIL - 1500 - OUT_W // 2

    # MAGC1 with in on its drain bus and out on its source plate
    agc1 = values["agc1"]
    made = mos.nfet_03v3_nvt(lib, agc1["w_finger"], agc1["l"], agc1["fingers"], "bottom")
    top = out_y - OUT_W // 2 - 1500
    shunt = block.put(made, 1000, top - made[1]["d"][3], "MAGC1")
    drop_x = shunt["s"][0] + 1200
    block.wire("met3", [(drop_x, out_y), (places["out"][0] + 300, out_y)], OUT_W)
    block.wire("met3", [(middle(places["out"])[0], middle(places["out"])[1]), (middle(places["out"])[0], out_y)], PAD)
    plate = pad(drop_x, middle(shunt["s"])[1])
    block.stack(plate, "met2", "met3")
    block.wire("met3", [(drop_x, out_y), (drop_x, middle(plate)[1])], PAD)

    # Rf beside it, out on its upper head and in on its lower one
    feedback = values["feedback"]
    made = resistors.res_xhigh_po(lib, FEEDBACK_W, feedback["l"])
    rf_x = lib.bbox(made[0])[0] + shunt["s"][2] + 2500
    rf = block.put(made, rf_x, top - made[1]["size"][3], "Rf")
    head = rf["b"]
    upper = (head[0], head[3] - PAD, head[2], head[3])
    block.stack(upper, "met1", "met3")
    block.wire("met3", [(middle(upper)[0], middle(upper)[1]), (middle(upper)[0], out_y)], head[2] - head[0])

    # MCX with in on its drain bus and xc on its source plate
    compensation = values["compensation"]
    made = mos.nfet_03v3_nvt(lib, compensation["w_finger"], compensation["l"], compensation["fingers"], "bottom")
    mcx_top = shunt["s"][1] - 2000
    mcx = block.put(made, 0, mcx_top - made[1]["d"][3], "MCX")
    block.box("met1", rf["a"][0], mcx["d"][3] - 100, rf["a"][2], rf["a"][3])

    # in: each drain bus out to the column on the left
    for drain in (shunt["d"], mcx["d"]):
        level = middle(drain)[1]
        block.wire("met1", [(drain[0] + 100, level), (IN_X, level)], min(drain[3] - drain[1], 600))
        block.stack(pad(IN_X, level), "met1", "met3")

    # g1: MAGC1's gate and MCX's gate joined on the left, on met2 past the in wires
    for gate in (shunt["g"], mcx["g"]):
        level = middle(gate)[1]
        block.wire("met1", [(gate[0] + 100, level), (G1_X, level)], gate[3] - gate[1])
        block.stack(pad(G1_X, level), "met1", "met2")
    block.wire("met2", [(G1_X, middle(shunt["g"])[1]), (G1_X, middle(mcx["g"])[1])], 300)

    # CCX below MCX, top plate (xc) from MCX's source bus on met4
    cap = capacitors.cap_mim_m3_1(lib, compensation["cap_w"], compensation["cap_l"])
    cap_top = mcx["s"][1] - 3000
    ccx = block.put(cap, 0, cap_top - cap[1]["bottom"][3], "CCX")
    xc = pad(middle(ccx["top"])[0], mcx["s"][1] + 400)
    block.stack(xc, "met2", "met4")
    block.wire("met4", [middle(xc), (middle(xc)[0], ccx["top"][3] - 1000)], PAD)

    # CBP beside CCX: in on its top plate, from MCX's drain bus; g1 on its bottom plate
    gate = values["gate"]
    cap = capacitors.cap_mim_m3_1(lib, gate["cbp_w"], gate["cbp_l"])
    cbp_x = ccx["bottom"][2] + 3000 - cap[1]["bottom"][0]
    cbp = block.put(cap, cbp_x, ccx["bottom"][3] - cap[1]["bottom"][3], "CBP")
    # the feed drops from the end of MCX's drain bus where CBP stands past it
    feed_x = min(middle(cbp["top"])[0], mcx["d"][2] - PAD)
    if feed_x < cbp["top"][0] + PAD:
        raise ValueError("CBP's top plate lies past the end of MCX's drain bus")
    feed = pad(feed_x, middle(mcx["d"])[1])
    block.stack(feed, "met1", "met4")
    block.wire("met4", [middle(feed), (middle(feed)[0], cbp["top"][3] - 1000)], PAD)
    tab_y = cbp["bottom"][3] - 1000
    tab_x = cbp["bottom"][2] + 1000
    block.wire("met3", [(cbp["bottom"][2] - 500, tab_y), (tab_x, tab_y)], PAD)
    block.stack(pad(tab_x, tab_y), "met1", "met3")

    # gate resistors to the right, their lower heads on e
    level = middle(mcx["g"])[1]
    resistor = resistors.res_xhigh_po(lib, GATE_W, gate["rbp_l"])
    first = max(cbp["bottom"][2], mcx["s"][2]) + 2500
    gates = []
    for index in range(3):
        ends = resistor[1]
        gates.append(block.put(resistor, first + index * 2200, level + 500 - ends["b"][3], "RBP"))
    block.wire("met1", [(mcx["g"][2] - 100, level), (gates[0]["b"][2], level)], mcx["g"][3] - mcx["g"][1])
    block.wire("met1", [(tab_x, tab_y), (tab_x, level)], PAD)
    e_box = (gates[0]["a"][0], gates[0]["a"][1], gates[2]["a"][2], gates[0]["a"][1] + 500)
    block.box("met1", *e_box)
    lifts = []
    for ends in gates[1:]:
        head = ends["b"]
        lift = (head[0] - 125, head[3] + 200, head[0] + 475, head[3] + 800)
        block.box("met1", head[0], head[3] - 100, head[2], lift[3])
        block.stack(lift, "met1", "met4")
        lifts.append(lift)

    places.update({"shunt": shunt, "rf": rf, "mcx": mcx, "ccx": ccx, "cbp": cbp, "gates": gates, "e": e_box,
                   "lifts": lifts, "out_y": out_y, "drop_x": drop_x, "tab_x": tab_x})


def gate_parts(block, values, places):
    """MAGC3 from in to n1 beside stage 1, MAGC2 from n1 to n2 between the first two loads, and their gates."""
    lib = block.lib
    first, second = places["fets"][:2]

    # MAGC3 above stage 1's drain bus, its drain bus on n1 and its source plate on in
    agc3 = values["agc3"]
    made = mos.nfet_03v3_nvt(lib, agc3["w_finger"], agc3["l"], agc3["fingers"], "top")
    shunt3 = block.put(made, 0, first["d"][3] - 100 - made[1]["d"][1], "MAGC3")
    level = middle(shunt3["s"])[1]
    block.wire("met2", [(shunt3["s"][0] + 100, level), (IN_X, level)], PAD)
    block.stack(pad(IN_X, level), "met2", "met3")
    lift3 = pad(lib.bbox(made[0])[2] + 500, middle(shunt3["g"])[1])
    block.wire("met1", [(shunt3["g"][2] - 100, middle(shunt3["g"])[1]), middle(lift3)], shunt3["g"][3] - shunt3["g"][1])
    block.stack(lift3, "met1", "met4")

    # MAGC2 over the n1 wire, drain bus on n1, source plate to stage 2's load
    agc2 = values["agc2"]
    made = mos.nfet_03v3_nvt(lib, agc2["w_finger"], agc2["l"], agc2["fingers"], "top")
    column = snap((first["s"][2] + second["s"][0]) / 2)
    shunt2_x = column - 200 - made[1]["d"][2]
    shunt2 = block.put(made, shunt2_x, first["d"][3] - 100 - made[1]["d"][1], "MAGC2")
    head = places["loads"][1]["a"]
    level = middle(shunt2["s"])[1]
    hop = pad(head[0] + 600, level)
    block.wire("met2", [(shunt2["s"][0] + 130, level), middle(hop)], 400)
    block.stack(hop, "met1", "met2")
    lift2 = pad(shunt2_x + lib.bbox(made[0])[0] - 800, middle(shunt2["g"])[1])
    block.wire("met1", [(shunt2["g"][0] + 100, middle(shunt2["g"])[1]), middle(lift2)], shunt2["g"][3] - shunt2["g"][1])
    block.stack(lift2, "met1", "met4")

    # g2 and g3 on met4 over the top of the block to their gate resistors
    top = places["rail_y"] + RAIL + 1500
    for lift, far, height in ((lift2, places["lifts"][0], top), (lift3, places["lifts"][1], top + 1500)):
        block.wire("met4", [middle(lift), (middle(lift)[0], height), (middle(far)[0], height), middle(far)], PAD)
    places.update({"shunt3": shunt3, "shunt2": shunt2, "top": top + 1500})


def in_column(block, places):
    """Stage 1's gate out to the in column, and the column from MAGC3 down to MCX."""
    gate = places["fets"][0]["g"]
    level = middle(gate)[1]
    block.wire("met1", [(gate[0] + 100, level), (IN_X, level)], gate[3] - gate[1])
    block.stack(pad(IN_X, level), "met1", "met3")
    block.wire("met3", [(IN_X, middle(places["shunt3"]["s"])[1]), (IN_X, middle(places["mcx"]["d"])[1])], PAD)


def enclose(block, places):
    """Supply rails, the p-tap ring around everything, CCX's bottom plate to the ring, and the pins."""
    lib = block.lib
    extent = lib.bbox(block.cell)
    rail_y, vss_y = places["rail_y"], places["vss_y"]
    block.box("met1", extent[0], rail_y, places["right"], rail_y + RAIL)
    inner = rings.around(extent, 1200)
    ring_cell, ring = rings.ptap_ring(lib, inner)
    lib.place(block.cell, ring_cell)
    block.box("met1", ring["left"][0], vss_y - RAIL, ring["right"][2], vss_y)

    # p-tap strips under the vss rail, above the vdd rail and between MCX and CCX, so that every device lies
    # within 15 um of a tap (LU.2); each strip's met1 runs on to the ring
    strips = [(inner[0] + 1000, inner[2] - 1000, vss_y - RAIL // 2, None),
              (inner[0] + 1000, inner[2] - 1000, rail_y + RAIL + 800, ring["right"][2]),
              (inner[0] + 1000, places["tab_x"] - 1500, places["mcx"]["s"][1] - 1500, None)]
    for x1, x2, level, reach in strips:
        strip_cell, strip = rings.ptap_strip(lib, (x2 - x1) / 1000)
        height = strip["tap"][3]
        lib.place(block.cell, strip_cell, x1, level - height // 2)
        block.box("met1", ring["left"][0], level - height // 2, reach or x2, level - height // 2 + height)

    # CCX's bottom plate to the ring's left side
    plate = places["ccx"]["bottom"]
    tie = (ring["left"][0], middle(plate)[1] - PAD // 2, ring["left"][0] + PAD, middle(plate)[1] + PAD // 2)
    block.stack(tie, "met1", "met3")
    block.wire("met3", [middle(tie), (plate[0] + 500, middle(tie)[1])], PAD)

    # out reaches the right side
    out_y = places["out_y"]
    block.wire("met3", [(places["out"][2] - 300, out_y), (inner[2] - 500, out_y)], OUT_W)

    in_y = middle(places["fets"][0]["g"])[1]
    lib.pin(block.cell, "met3", "in", (IN_X - PAD // 2, in_y - PAD // 2, IN_X + PAD // 2, in_y + PAD // 2))
    lib.pin(block.cell, "met3", "out", (inner[2] - 1300, out_y - OUT_W // 2, inner[2] - 100, out_y + OUT_W // 2))
    lib.pin(block.cell, "met1", "e", places["e"])
    lib.pin(block.cell, "met1", "vdd", (extent[0], rail_y, extent[0] + 2000, rail_y + RAIL))
    lib.pin(block.cell, "met1", "vss", ring["bottom"])
    places.update(ring=ring, extent=extent)


RING_GAP = 2000  # between the two p-tap rings
STRAP = 2000  # supply straps, for 6 mA on met1 and met3


def drawn(lib, params=HERE / "params.toml"):
    """tarps_tia: the control left of the signal path, MRF beside MAGC1, and the block's pins at its edges."""
    values = load_values(params)
    signal, inside = signal_path(lib, values)
    ctl, outside = control.drawn(lib, values)
    control.pair_view(lib, values)
    block = Block(lib, "tarps_tia")
    ring, ctl_ring = inside["ring"], outside["ring"]
    dx = ring["outer"][0] - RING_GAP - ctl_ring["outer"][2]
    dy = ring["outer"][1] - ctl_ring["outer"][1]
    lib.place(block.cell, signal.cell)
    lib.place(block.cell, ctl.cell, dx, dy)
    block.regions = {**signal.regions, **{name: shift(box, dx, dy) for name, box in ctl.regions.items()}}
    port = {name: shift(box, dx, dy) for name, box in outside["ports"].items()}
    gap_x = ring["outer"][0] - RING_GAP // 2

    # in: from the top of the signal's in column up to the block's top edge on met4, and across to the control
    edge = lib.bbox(block.cell)
    top = edge[3]
    column_top = middle(inside["shunt3"]["s"])[1]
    block.stack(pad(IN_X, column_top), "met3", "met4")
    block.wire("met4", [(IN_X, column_top), (IN_X, top - PAD // 2)], PAD)
    level = middle(port["in"])[1]
    block.wire("met4", [(IN_X, level), (middle(port["in"])[0], level)], PAD)

    # out: from the left end of the out channel on met4 over the in column, down the gap, into the control on met3
    out_y = inside["out_y"]
    block.stack(pad(inside["drop_x"], out_y), "met3", "met4")
    level = middle(port["out"])[1]
    block.wire("met4", [(inside["drop_x"], out_y), (gap_x, out_y), (gap_x, level)], PAD)
    block.stack(pad(gap_x, level), "met3", "met4")
    block.wire("met3", [(gap_x, level), (middle(port["out"])[0], level)], PAD)

    # e: from the control's foot on met2 under CCX, and up to the gate resistors' heads
    e_pin = inside["e"]
    level = middle(port["e"])[1]
    rise_x = middle(e_pin)[0]
    block.wire("met2", [(middle(port["e"])[0], level), (rise_x, level), (rise_x, e_pin[1] + 250)], PAD)
    block.stack(pad(rise_x, e_pin[1] + 250), "met1", "met2")

    # vss: the signal ring's sides widened outwards from its rail down, and a strap along the foot of both rings
    vss_y = inside["vss_y"]
    low = ring["outer"][1] - STRAP
    block.box("met1", ring["left"][0] - STRAP, low, ring["left"][0], vss_y)
    block.box("met1", ring["right"][2], low, ring["right"][2] + STRAP, vss_y)
    extent = lib.bbox(block.cell)
    foot = (extent[0], low, extent[2], ring["bottom"][3])
    block.box("met1", *foot)

    # out runs on to the block's right edge
    block.wire("met3", [(ring["inner"][2] - 500, out_y), (extent[2] - OUT_W // 2, out_y)], OUT_W)

    # vdd: a met3 strap over the signal's rail, up the gap and along the top of the control's n-well ring
    rail_y = inside["rail_y"]
    rail = (inside["extent"][0], rail_y, inside["right"], rail_y + RAIL)
    for x in range(rail[0] + 1500, rail[2] - 1500, 6000):
        block.stack((x, rail[1], x + 1500, rail[3]), "met1", "met3")
    well = port["vdd"]
    block.box("met3", gap_x - STRAP // 2, rail[1], rail[2], rail[3])
    block.box("met3", well[0], well[1], gap_x + STRAP // 2, well[1] + STRAP)
    for x in range(well[0] + 1000, well[2] - 2500, 5000):
        block.stack((x, well[1], x + 1500, well[3] + 600), "met1", "met3")
    tab = (gap_x - STRAP // 2, rail[1], gap_x + STRAP // 2, top)
    block.box("met3", *tab)

    lib.pin(block.cell, "met4", "in", (IN_X - PAD // 2, top - PAD, IN_X + PAD // 2, top))
    lib.pin(block.cell, "met3", "out", (extent[2] - 1000, out_y - OUT_W // 2, extent[2], out_y + OUT_W // 2))
    agc = port["agc"]
    block.box("met4", edge[0], agc[1], agc[2], agc[3])
    lib.pin(block.cell, "met4", "agc", (edge[0], agc[1], edge[0] + PAD, agc[3]))
    lib.pin(block.cell, "met3", "vdd", (tab[0], top - STRAP, tab[2], top))
    lib.pin(block.cell, "met1", "vss", (foot[0], foot[1], foot[2], foot[1] + STRAP // 2))
    return block


if __name__ == "__main__":
    # the floorplan regions as scripts/floorplan.py takes them, in um
    import sys

    from tarps import layout

    for name, box in drawn(layout.Library()).regions.items():
        sys.stdout.write(f" --box '{name}={','.join(f'{value / 1000:g}' for value in box)}'")
    sys.stdout.write("\n")
