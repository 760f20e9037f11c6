# tarps_tia_control: the AGC's error amplifier, replica and filters in one p-tap ring, its pfets in an n-well ring
from tarps import capacitors, mos, pairs, resistors, rings
from tarps.route import Block, middle, pad

GATE_W = 0.35
PAD = 600
SPINE = 600  # met4 width of a spine
PITCH = 1400  # spine to spine
ROW_GAP = 1200  # between device rows
STRIP_GAP = 3000  # between rows that hold a p-tap strip
SIDE_GAP = 1400  # between the two devices of a row
CHANNEL = 1500  # device edge to the nearest spine
WELL_MARGIN = 700  # pfets to the n-well ring
CAP_GAP = 3400  # between the two capacitors, where out reaches RAGC
EDGE = 1200  # anything to the p-tap ring
PAIR_CELL = "tarps_tia_error_pair"
WIDTH = {"met1": 230, "met2": 230, "met3": 300}  # narrowest band a port runs out on
LEFT = ("da", "d0", "nr", "agc", "ina")  # from the devices outwards
RIGHT = ("sr", "pb", "vdd", "e")


class Spine:
    """One net's vertical met4 run; each port of the net runs out on its own band and climbs at the spine."""

    def __init__(self, block, net, x):
        self.block, self.net, self.x = block, net, x
        self.low = self.high = None

    def land(self, y, layer):
        """A stack from layer up to met4 centred on the spine at y."""
        if layer != "met4":
            self.block.stack(pad(self.x, y), layer, "met4")
        self.low = y if self.low is None else min(self.low, y)
        self.high = y if self.high is None else max(self.high, y)

    def reach(self, port, layer, y=None):
        """A port's band run along x to the spine, and a landing there."""
        y = middle(port)[1] if y is None else y
        height = max(WIDTH[layer], min(port[3] - port[1], 400) // 10 * 10)
        start = port[0] + height // 2 if self.x < port[0] else port[2] - height // 2
        self.block.wire(layer, [(start, y), (self.x, y)], height)
        self.land(y, layer)

    def draw(self):
        if self.low is None or self.low == self.high:
            raise ValueError(f"spine {self.net} joins nothing")
        self.block.wire("met4", [(self.x, self.low), (self.x, self.high)], SPINE)


def device(lib, section, kind, gate):
    draw = {"lvt": mos.nfet_01v8_lvt, "pfet": mos.pfet_01v8, "nvt": mos.nfet_03v3_nvt}[kind]
    return draw(lib, section["w_finger"], section["l"], section["fingers"], gate)


def boxes(ports):
    return [box for box in ports.values() if isinstance(box, tuple) and len(box) == 4]


def drawn(lib, values):
    """The control cell and its places; places["ports"] holds the boxes of in, out, agc, e, vdd and vss."""
    block = Block(lib, "tarps_tia_control")
    places = {}

    def row(made, y, region):
        """Devices side by side from x = 0, diffusion from y; returns their ports."""
        placed, x = [], 0
        for index, item in enumerate(made):
            box = lib.bbox(item[0])
            x += (SIDE_GAP if index else 0) - box[0]
            placed.append(block.put(item, x, y, region))
            x += box[2]
        return placed

    def top(rows):
        return max(box[3] for ports in rows for box in boxes(ports))

    def above(rows, made, gap=ROW_GAP):
        return top(rows) + gap - min(box[1] for box in boxes(made[1]))

    # rows from the bottom up: MGR and MGS, MSR, MRL, MR and MTA, the pair, three rows of pfets
    replica = device(lib, values["replica"], "nvt", "bottom")
    transconductor = device(lib, values["transconductor"], "lvt", "bottom")
    reference = device(lib, values["reference"], "lvt", "bottom")
    tail = device(lib, values["tail"], "lvt", "bottom")
    bleed = device(lib, values["bleed"], "lvt", "bottom")
    mirror = device(lib, values["mirror"], "pfet", "top")
    mirror_out = device(lib, values["mirror_out"], "pfet", "top")
    pair = values["pair"]
    pair_made = pairs.common_centroid(lib, "nfet_01v8_lvt", pair["w_finger"], pair["l"], pair["fingers"])

    mgr, mgs = row([transconductor, transconductor], 0, "MGR MGS")
    # p-tap strips in the wider gaps under MSR and under the pair
    strips = [top([mgr, mgs]) + STRIP_GAP // 2]
    (msr,) = row([reference], above([mgr, mgs], reference, STRIP_GAP), "MSR")
    (mrl,) = row([bleed], above([msr], bleed), "MRL")
    mr, mta = row([reference, tail], above([mrl], reference), "MR MTA")
    strips.append(top([mr, mta]) + STRIP_GAP // 2)
    pair_x = mta["d"][0] - 2000 - pair_made[1]["s"][0]
    device_pair = block.put(pair_made, pair_x, above([mr, mta], pair_made, STRIP_GAP), "MAP MAN")
    well_low = above([device_pair], mirror, 2 * WELL_MARGIN + 1500)
    mpl, mpd = row([mirror, mirror], well_low, "pfets")
    mpa, mpe = row([mirror, mirror_out], above([mpl, mpd], mirror), "pfets")
    mp0, mpb = row([mirror, mirror], above([mpa, mpe], mirror), "pfets")

    left_edge = min(box[0] for box in block.regions.values())
    right_edge = max(box[2] for box in block.regions.values())
    spines = {net: Spine(block, net, left_edge - CHANNEL - index * PITCH) for index, net in enumerate(LEFT)}
    spines.update({net: Spine(block, net, right_edge + CHANNEL + index * PITCH) for index, net in enumerate(RIGHT)})

    # MRF at the right edge, beyond the spines and below the nfet rows' source lines, facing MAGC1
    rf_x = spines["e"].x + CHANNEL - lib.bbox(replica[0])[0]
    mrf = block.put(replica, rf_x, min(mgr["s"][1], mgs["s"][1]) - ROW_GAP - replica[1]["d"][3], "MRF")

    # n-well ring round the pfets and the spines that land among them
    pfets = block.regions["pfets"]
    inner = (spines["d0"].x - PITCH // 2 - 200, pfets[1] - WELL_MARGIN,
             spines["e"].x + PITCH // 2 + 200, pfets[3] + WELL_MARGIN)
    well_cell, well = rings.nwell_ring(lib, inner)
    lib.place(block.cell, well_cell)

    # pfet rows: shared gates joined on their strap band, diode jogs on the outer side, drains out to the spines
    for outer, inner_fet in ((mpl, mpd), (mpa, mpe), (mp0, mpb)):
        level = middle(outer["g"])[1]
        block.wire("met1", [(outer["g"][0] + 120, level), (inner_fet["g"][2] - 120, level)], 230)
    jog(block, mpd, "right")
    jog(block, mpa, "left")
    jog(block, mp0, "left")
    for net, ports in (("da", mpl), ("pb", mpd), ("da", mpa), ("e", mpe), ("d0", mp0), ("e", mpb)):
        spines[net].reach(ports["d"], "met1")

    # pfet sources on met2 to a column left of the rows, and up it to the ring's top side
    column = left_edge - 600
    for ports in ((mpl, mpd), (mpa, mpe), (mp0, mpb)):
        level = ports[0]["s"][3] - 250
        block.wire("met2", [(column, level), (ports[1]["s"][2] - 250, level)], 500)
    tie = (column - 300, well["top"][1] - 400, column + 300, well["top"][3])
    block.wire("met2", [(column, mpl["s"][3] - 250), (column, middle(tie)[1])], 500)
    block.stack(tie, "met1", "met2")
    # the vdd spine climbs to the ring's right side
    vdd_y = middle(mpd["g"])[1]
    block.wire("met1", [(spines["vdd"].x, vdd_y), (well["right"][2], vdd_y)], 400)
    spines["vdd"].land(vdd_y, "met1")

    # nfet rows: nr on every gate strap out to the left spine, sources on met2 out to the ring's right side
    for ports in ((msr,), (mrl,), (mr, mta)):
        level = middle(ports[0]["g"])[1]
        block.wire("met1", [(ports[0]["g"][0] + 120, level), (ports[-1]["g"][2] - 120, level)], 230)
        spines["nr"].reach(ports[0]["g"], "met1")
    jog(block, mr, "left")
    spines["sr"].reach(msr["d"], "met1")
    spines["pb"].reach(mrl["d"], "met1")
    sources = [(ports[0]["s"][1] + 250, ports[0]["s"][0] + 250) for ports in ((msr,), (mrl,), (mr, mta))]

    # ta: MTA's drain up to the pair's plate on met3
    drain = mta["d"]
    lift = (drain[0] - 185, drain[3] - PAD, drain[0] + 415, drain[3])
    block.stack(lift, "met1", "met3")
    block.wire("met3", [middle(lift), (middle(lift)[0], device_pair["s"][1] + 300)], 400)

    # the pair: A's drain on met3 to da, A's gate to agc, B's gate on met3 to ina, B's drain to vdd
    da = device_pair["da"]
    hop = (da[0], da[1], da[0] + PAD, da[1] + PAD)
    block.stack(hop, "met2", "met3")
    spines["da"].reach(hop, "met3")
    spines["agc"].reach(device_pair["ga"], "met1")
    gb = device_pair["gb"]
    gate_hop = (gb[0], gb[1] + 100, gb[0] + 500, gb[1] + 600)
    block.stack(gate_hop, "met1", "met3")
    spines["ina"].reach(gate_hop, "met3")
    spines["vdd"].reach(device_pair["db"], "met2")

    # MGR and MGS, and MRF
    spines["d0"].reach(mgr["d"], "met1")
    spines["ina"].reach(mgr["g"], "met1")
    spines["e"].reach(mgs["d"], "met1")
    spines["sr"].reach(mgs["g"], "met1")
    spines["sr"].reach(mrf["s"], "met2", mrf["s"][3] - 400)
    spines["e"].reach(mrf["g"], "met1")
    spines["vdd"].reach(mrf["d"], "met1")

    # RGR and RGS under their sources, RREF to their left
    below = mrf["s"][1] - 2000
    degeneration = resistors.res_xhigh_po(lib, GATE_W, values["transconductor"]["source_l"])
    height = degeneration[1]["size"][3]
    ends = {}
    for name, source in (("RGR", mgr["s"]), ("RGS", mgs["s"])):
        ends[name] = block.put(degeneration, source[0], below - height, "RGR RGS")
        head = ends[name]["b"]
        block.box("met2", source[0], head[3] - PAD, source[2], source[3])
        block.stack((head[0], head[3] - PAD, head[2], head[3]), "met1", "met2")
    load = values["reference"]
    if load["load_segments"] % 2:
        raise ValueError("RREF needs an even number of segments, so that both heads lie at its foot")
    made = resistors.res_xhigh_po(lib, GATE_W, load["load_l"], load["load_segments"])
    rref = block.put(made, ends["RGR"]["a"][0] - 2500 - made[1]["size"][2], below - made[1]["size"][3], "RREF")
    spines["nr"].reach(rref["a"], "met1")
    vdd_head = rref["b"]
    foot = (vdd_head[0], vdd_head[1], vdd_head[2], vdd_head[1] + PAD)
    block.stack(foot, "met1", "met2")
    spines["vdd"].reach(foot, "met2", middle(foot)[1])

    places.update(spines=spines, well=well, sources=sources, ends=ends, strips=strips)
    filters(block, values, places)
    enclose(block, places)
    return block, places


def filters(block, values, places):
    """CAGI over RAGI and CAGC over RAGC and ROFF, left of the spines; ina and agc reach the caps on met4."""
    lib = block.lib
    spines = places["spines"]
    section = values["filter"]
    cap = capacitors.cap_mim_m3_1(lib, section["cap_w"], section["cap_l"])
    size = cap[1]["bottom"]
    right = spines["ina"].x - PITCH - 400
    x = right - size[2]

    # CAGI's top level with the n-well ring's top, CAGC a gap below it
    top = places["well"]["top"][3]
    cagi = block.put(cap, x, top - size[3], "CAGI")
    cagc = block.put(cap, x, cagi["bottom"][1] - CAP_GAP - size[3], "CAGC")

    # RAGI under CAGI, flipped so that its heads stand above the cap: in on a, ina on b
    made = resistors.res_xhigh_po(lib, GATE_W, section["ragi_l"], section["ragi_segments"])
    span = made[1]["size"]
    ragi = block.put(made, cagi["bottom"][2] - 2000 - span[2], cagi["bottom"][3] + 2600, "RAGI", mirror=True)
    spines["ina"].reach(ragi["b"], "met1")

    # RAGC under CAGC with out on its top head in the gap and agc on its foot; ROFF beside it and lower, both
    # heads at its foot
    made = resistors.res_xhigh_po(lib, GATE_W, section["ragc_l"], section["ragc_segments"])
    span = made[1]["size"]
    gap_y = cagi["bottom"][1] - CAP_GAP // 2
    ragc = block.put(made, cagc["bottom"][2] - 2000 - span[2], gap_y + 330 - span[3], "RAGC")
    if ragc["b"][3] < ragc["a"][3]:
        raise ValueError("RAGC needs an odd number of segments, so that its heads lie at both ends")
    made = resistors.res_xhigh_po(lib, GATE_W, section["roff_l"], section["roff_segments"])
    span = made[1]["size"]
    roff = block.put(made, ragc["a"][0] - 2500 - span[2], cagc["bottom"][1] + 1000, "ROFF")
    # agc leaves RAGC's foot downwards, clear of the link between its other two segments
    agc_y = middle(ragc["a"])[1]
    under = ragc["a"][1] - 1200
    block.wire("met1", [(middle(ragc["a"])[0], agc_y), (middle(ragc["a"])[0], under), (spines["agc"].x, under)], 400)
    spines["agc"].land(under, "met1")
    bend = ragc["a"][0] - 1250
    block.wire("met1", [(middle(ragc["a"])[0], agc_y), (bend, agc_y), (bend, middle(roff["b"])[1]),
                        (middle(roff["b"])[0], middle(roff["b"])[1])], 400)

    # the caps' top plates to their spines on met4
    for spine, plate in ((spines["ina"], cagi["top"]), (spines["agc"], cagc["top"])):
        level = middle(plate)[1]
        block.wire("met4", [(plate[2] - 1000, level), (spine.x, level)], PAD)
        spine.land(level, "met4")

    places.update(cagi=cagi, cagc=cagc, ragi=ragi, ragc=ragc, roff=roff)


def enclose(block, places):
    """Spines, the ring, p-tap strips, vss ties, and the ports."""
    lib = block.lib
    spines = places["spines"]
    e = spines["e"]
    exit_y = lib.bbox(block.cell)[1] - 1000
    e.land(exit_y, "met2")
    for spine in spines.values():
        spine.draw()
    inner = rings.around(lib.bbox(block.cell), EDGE)
    ring_cell, ring = rings.ptap_ring(lib, inner)
    lib.place(block.cell, ring_cell)

    # nfet sources out to the ring's right side on met2
    for level, start in places["sources"]:
        block.wire("met2", [(start, level), (ring["right"][0] + 300, level)], 500)
        block.stack(pad(ring["right"][0] + 145, level), "met1", "met2")

    # p-tap strips below MSR and below the pair, met1 on to the ring's right side (LU.2)
    for level in places["strips"]:
        x1 = spines["nr"].x + PITCH // 2
        strip_cell, strip = rings.ptap_strip(lib, (ring["right"][0] - 1000 - x1) / 1000)
        lib.place(block.cell, strip_cell, x1, level - strip["tap"][3] // 2)
        block.box("met1", x1, level - strip["tap"][3] // 2, ring["right"][2], level + strip["tap"][3] // 2)

    # resistor feet and cap bottom plates to vss
    for name in ("RGR", "RGS"):
        foot = places["ends"][name]["a"]
        block.box("met1", foot[0], ring["bottom"][1], foot[2], foot[3])
    roff = places["roff"]["a"]
    block.box("met1", roff[0], ring["bottom"][1], roff[2], roff[3])
    for plate in (places["cagi"]["bottom"], places["cagc"]["bottom"]):
        tie = (ring["left"][0], middle(plate)[1] - PAD // 2, ring["left"][0] + PAD, middle(plate)[1] + PAD // 2)
        block.stack(tie, "met1", "met3")
        block.wire("met3", [middle(tie), (plate[0] + 500, middle(tie)[1])], PAD)

    # ports: in on RAGI's head (met4 from above), out on RAGC's top head (met3), e at the bottom of its spine
    ragi = places["ragi"]["a"]
    in_box = (ragi[0] - 125, ragi[3] - PAD, ragi[0] + 475, ragi[3])
    block.stack(in_box, "met1", "met4")
    top_y = ring["top"][1] - 800
    block.wire("met4", [middle(in_box), (middle(in_box)[0], top_y), (ring["right"][2], top_y)], PAD)
    head = places["ragc"]["b"]
    out_box = (head[0] - 125, head[3] - PAD, head[0] + 475, head[3])
    block.stack(out_box, "met1", "met3")
    block.wire("met3", [middle(out_box), (ring["right"][2], middle(out_box)[1])], PAD)
    block.wire("met2", [(e.x, exit_y), (ring["right"][2], exit_y)], PAD)
    agc_plate = places["cagc"]["top"]
    agc_y = middle(agc_plate)[1]
    block.wire("met4", [(ring["left"][0], agc_y), (agc_plate[0] + 1000, agc_y)], PAD)

    ports = {
        "in": (ring["right"][2] - PAD, top_y - PAD // 2, ring["right"][2], top_y + PAD // 2),
        "out": (ring["right"][2] - PAD, middle(out_box)[1] - PAD // 2, ring["right"][2], middle(out_box)[1] + PAD // 2),
        "e": (ring["right"][2] - PAD, exit_y - PAD // 2, ring["right"][2], exit_y + PAD // 2),
        "agc": (ring["left"][0], agc_y - PAD // 2, ring["left"][0] + PAD, agc_y + PAD // 2),
        "vdd": places["well"]["top"],
        "vss": ring["bottom"],
    }
    metals = {"in": "met4", "out": "met3", "e": "met2", "agc": "met4", "vdd": "met1", "vss": "met1"}
    for name, box in ports.items():
        lib.pin(block.cell, metals[name], name, box)
    places.update(ports=ports, ring=ring)


def jog(block, ports, side):
    """Drain to gate round one side of a device: a diode."""
    drain, strap = ports["d"], ports["g"]
    every = (ports["d"], ports["s"], ports["g"])
    x = min(box[0] for box in every) - 400 if side == "left" else max(box[2] for box in every) + 400
    gate_y, drain_y = middle(strap)[1], middle(drain)[1]
    block.wire("met1", [(middle(drain)[0], drain_y), (x, drain_y), (x, gate_y), (middle(strap)[0], gate_y)], 230)


def pair_view(lib, values):
    """The error pair alone, labelled as the centroid check reads it; the same cell as the one in the block."""
    pair = values["pair"]
    cell, ports = pairs.common_centroid(lib, "nfet_01v8_lvt", pair["w_finger"], pair["l"], pair["fingers"])
    view, new = lib.cell(PAIR_CELL)
    if new:
        lib.place(view, cell)
        for key, text in (("da", "DA"), ("db", "DB"), ("ga", "GA"), ("gb", "GB"), ("s", "S")):
            lib.pin(view, ports["metal"][key], text, ports[key])
    return view
