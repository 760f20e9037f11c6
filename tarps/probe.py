"""Loop probe for the TIA's stability bench: strap taken out, double injection, phase margin."""

from pathlib import Path

import numpy as np

from . import agcbench, nets

STRAP = "sky130_fd_pr__res_generic_m1"
SWEEP = "dec 40 1e6 20e9"
HEADER = ["frequency"] + [name for name in ("vx", "vy", "ix", "iy") for _ in range(2)]
MIN_POINTS = 10


class NoCrossing(Exception):
    """|T| does not fall through 0 dB inside the sweep."""


def _on_out(net, port):
    names = {port.casefold(), "out"}
    net = net.casefold()
    return net in names or any(net.startswith(name + "__") for name in names)


def _fresh(name, taken):
    """name, or name_probe (then name_probe2 ...) where a net of that name is already there."""
    candidate, count = name, 1
    while candidate.casefold() in taken:
        candidate = f"{name}_probe" if count == 1 else f"{name}_probe{count}"
        count += 1
    taken.add(candidate.casefold())
    return candidate


def _straps(netlist, cell):
    """The straps nearest the top: the cell's own, or else those one level down, and so on."""
    level = [([], cell)]
    while level:
        found = [(chain, index) for chain, holder in level for index in holder.members
                 if netlist.words[index][:1] and netlist.words[index][0][0] in "rx" and STRAP in netlist.words[index]]
        if found:
            return found
        below = []
        for chain, holder in level:
            for name, nets_placed, child in netlist.placed(holder):
                if child is cell or child in [link[2] for link in chain]:
                    raise ValueError(f"{child.name} places itself")
                below.append((chain + [(name, nets_placed, child)], child))
        level = below
    return []


def _header(netlist, cell, name, extra):
    tokens = netlist.tokens[cell.head]
    return [" ".join([tokens[0], name] + cell.ports + extra + cell.options)]


def _closing(netlist, cell, name):
    return [".ends" if len(netlist.tokens[cell.ends]) == 1 else f"{netlist.tokens[cell.ends][0]} {name}"]


def insert(text, cell="tarps_tia"):
    """Netlist text with the cell's strap taken out and the cell renamed <cell>_probed.

    The strap may sit in the cell or in a subcircuit below it, which is then renamed <name>_probed too. The
    strap's two nets are carried up to the ports of <cell>_probed, follower side first, then out's side.
    """
    netlist = nets.Netlist(text)
    top = netlist.cell(cell)
    if len(top.ports) < 2:
        raise ValueError(f"{cell} has {len(top.ports)} ports, so no out port")
    found = _straps(netlist, top)
    if len(found) != 1:
        raise ValueError(f"{cell} holds {len(found)} {STRAP} straps, not exactly one")
    chain, strap = found[0]

    # out's name in the strap's own cell
    out = top.ports[1]
    for name, placed_nets, child in chain:
        if len(placed_nets) != len(child.ports):
            raise ValueError(f"{name} connects {len(placed_nets)} nets to the {len(child.ports)} ports of {child.name}")
        if netlist.uses(child.name) != 1:
            raise ValueError(f"{child.name} is placed {netlist.uses(child.name)} times, so it cannot be probed alone")
        if out.casefold() not in placed_nets:
            raise ValueError(f"{out} does not reach {child.name}")
        out = child.ports[placed_nets.index(out.casefold())]

    tokens = netlist.tokens[strap]
    strap_nets = tokens[1:netlist.words[strap].index(STRAP)]
    if len(strap_nets) != 2:
        raise ValueError(f"strap {tokens[0]} has {len(strap_nets)} nets, not two")
    sides = [_on_out(net, out) for net in strap_nets]
    if sides.count(True) != 1:
        raise ValueError(f"strap {tokens[0]} ({' '.join(strap_nets)}): {sides.count(True)} of its nets are on {out}")
    follower, load = strap_nets if sides[1] else strap_nets[::-1]

    # ngspice leaves a repeated port name unconnected, so a net that is
    # already a port comes out under an alias tied to it by a 0 V source.
    holder = chain[-1][2] if chain else top
    extra, ties = [], []
    taken = {port.casefold() for port in holder.ports}
    for net in (follower, load):
        if net.casefold() in taken:
            alias = f"{net}_probe"
            ties.append(f"Vtie_{net} {alias} {net} 0")
            net = alias
        extra.append(net)
        taken.add(net.casefold())

    replaced = {strap: []}
    levels = [top] + [child for _, _, child in chain]
    for depth in range(len(levels) - 1, -1, -1):
        level = levels[depth]
        name = f"{level.name if depth else cell}_probed"
        replaced[level.head] = _header(netlist, level, name, extra)
        replaced[level.ends] = (ties if level is holder else []) + _closing(netlist, level, name)
        if depth == 0:
            break
        parent = levels[depth - 1]
        instance = netlist.where(parent, chain[depth - 1][0])
        taken = set(parent.nets) | {port.casefold() for port in parent.ports}
        extra = [_fresh(net, taken) for net in extra]
        words = netlist.tokens[instance]
        at = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        replaced[instance] = [" ".join(words[:at] + extra + [name] + words[at + 1:])]
    return netlist.rebuilt(replaced)


def expose(text, cell, names):
    """The netlist with inner nets of cell added to its ports, so that a bench can hold them.

    A name xctl.ina is the net ina inside the subcircuit that the instance xctl places; it becomes a port of that
    subcircuit too, and comes out of cell as ina.
    """
    netlist = nets.Netlist(text)
    top = netlist.cell(cell)
    ports = {port.casefold() for port in top.ports}
    inner = netlist.inner(top)
    added, below = [], {}
    for name in names:
        instance, _, net = name.rpartition(".")
        if not instance:
            if net.casefold() in ports:
                raise ValueError(f"{net} is already a port of {cell}")
            if net.casefold() not in inner:
                raise ValueError(f"{cell} has no net {net}")
            added.append(net)
            continue
        index = netlist.where(top, instance)
        child = next(child for placed, _, child in netlist.placed(top) if placed == instance.casefold())
        if net.casefold() not in netlist.inner(child):
            raise ValueError(f"{child.name} has no inner net {net}")
        if netlist.uses(child.name) != 1:
            raise ValueError(f"{child.name} is placed {netlist.uses(child.name)} times, so a port cannot be added")
        if net.casefold() in top.nets or net.casefold() in ports:
            raise ValueError(f"{net} is already a net of {cell}")
        below.setdefault(index, (child, []))[1].append(net)
        added.append(net)
    # ngspice leaves a repeated port name unconnected
    if len({net.casefold() for net in added}) != len(added):
        raise ValueError(f"a net is named twice in {' '.join(names)}")

    replaced = {top.head: _header(netlist, top, netlist.tokens[top.head][1], added)}
    for index, (child, extra) in below.items():
        replaced[child.head] = _header(netlist, child, netlist.tokens[child.head][1], extra)
        words = netlist.tokens[index]
        at = next((position for position, word in enumerate(words) if "=" in word), len(words)) - 1
        replaced[index] = [" ".join(words[:at] + extra + words[at:])]
    return netlist.rebuilt(replaced)


def deck_lines(follower="probe_follower", out="probe_out", sweep=SWEEP, data="loop.dat"):
    """Probe sources and the .control block for the two AC runs, written to data in the run folder."""
    return [
        f"Vprobe {out} {follower} dc 0 ac 1",
        f"Iprobe 0 {follower} dc 0 ac 0",
        ".control",
        "set num_threads=1",
        f"ac {sweep}",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        f"ac {sweep}",
        f"let vx = ac1.v({out})",
        f"let vy = ac1.v({follower})",
        "let ix = -vprobe#branch",
        "let iy = 1 + vprobe#branch",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} vx vy ix iy",
        ".endc",
    ]


def loop_gain(vx, vy, ix, iy):
    """Double-injection loop gain, positive real at low frequency for negative feedback.

    From Middlebrook, "Measurement of loop gain in feedback systems" (1975): 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).

    vx, vy: out side and follower side in the voltage run.
    ix, iy: current into out's side and into the follower side in the current run.
    """
    vx, vy, ix, iy = (np.asarray(values, complex) for values in (vx, vy, ix, iy))
    voltage = -vy / vx
    current = iy / ix
    return (voltage * current - 1) / (voltage + current + 2)


def _gain_db(loop):
    return 20 * np.log10(np.abs(loop))


def margin(freq, loop):
    """Smallest phase margin over the downward 0 dB crossings, and that crossing's frequency."""
    freq = np.log10(np.asarray(freq, float))
    loop = np.asarray(loop, complex)
    gain = _gain_db(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # The unwrapped phase is only anchored by the first point, so a loop
    # that starts far from 0 degrees is refused instead of guessed.
    if abs(phase[0]) > 90:
        raise ValueError(f"T starts at {phase[0]:.0f} degrees: positive feedback, a turned probe or a late sweep start")
    if gain[-1] >= 0:
        raise NoCrossing(f"|T| is still {gain[-1]:.1f} dB at {10 ** freq[-1]:.3g} Hz")
    falls = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if not falls.size:
        raise NoCrossing(f"|T| stays under 0 dB, at most {gain.max():.1f} dB")

    crossings = []
    for k in falls:
        share = gain[k] / (gain[k] - gain[k + 1])
        at = freq[k] + share * (freq[k + 1] - freq[k])
        crossings.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** at))
    pm, crossing = min(crossings)
    return {"pm_deg": float(pm), "crossing_hz": float(crossing)}


def lg_db(freq, loop, at=10e6):
    """20 log10 |T| at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.3g} Hz is outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), _gain_db(np.asarray(loop, complex))))


def read(path):
    """Frequency and the four measured arrays (vx, vy, ix, iy) from the wrdata file."""
    data = agcbench.read(path, HEADER)
    if len(data) < MIN_POINTS:
        raise ValueError(f"{path}: {len(data)} points, fewer than {MIN_POINTS}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return data[:, 0], tuple(data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(4))
