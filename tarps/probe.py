"""Loop probe for the TIA's stability bench: strap taken out, double injection, phase margin."""

from pathlib import Path

import numpy as np

from . import agcbench

STRAP = "sky130_fd_pr__res_generic_m1"
SWEEP = "dec 40 1e6 20e9"
HEADER = ["frequency"] + [name for name in ("vx", "vy", "ix", "iy") for _ in range(2)]
MIN_POINTS = 10


class NoCrossing(Exception):
    """|T| does not fall through 0 dB inside the sweep."""


def _statements(lines):
    groups = []
    last = None
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and last is not None:
            last.append(number)
            continue
        groups.append([number])
        last = None if not stripped or stripped.startswith("*") else groups[-1]
    return groups


def _tokens(lines, group):
    return " ".join(lines[number].strip().lstrip("+") for number in group).split()


def _on_out(net, port):
    names = {port.casefold(), "out"}
    net = net.casefold()
    return net in names or any(net.startswith(name + "__") for name in names)


def insert(text, cell="tarps_tia"):
    """Netlist text with the cell's strap taken out and the cell renamed <cell>_probed.

    The strap's two nets are appended to the ports, follower side first, then out's side.
    """
    lines = text.splitlines()
    groups = _statements(lines)
    words = [[token.casefold() for token in _tokens(lines, group)] for group in groups]

    heads = [index for index, tokens in enumerate(words) if tokens[:2] == [".subckt", cell.casefold()]]
    if len(heads) != 1:
        raise ValueError(f"the netlist defines {cell} {len(heads)} times, not once")
    head = heads[0]
    ends = next((index for index in range(head + 1, len(groups)) if words[index][:1] == [".ends"]), None)
    if ends is None:
        raise ValueError(f"{cell} has no .ends")

    header = _tokens(lines, groups[head])
    ports = [token for token in header[2:] if "=" not in token]
    options = [token for token in header[2:] if "=" in token]
    if len(ports) < 2:
        raise ValueError(f"{cell} has {len(ports)} ports, so no out port")

    straps = [index for index in range(head + 1, ends)
              if words[index] and words[index][0][0] in "rx" and STRAP in words[index]]
    if len(straps) != 1:
        raise ValueError(f"{cell} holds {len(straps)} {STRAP} straps, not exactly one")
    tokens = _tokens(lines, groups[straps[0]])
    nets = tokens[1:words[straps[0]].index(STRAP)]
    if len(nets) != 2:
        raise ValueError(f"strap {tokens[0]} has {len(nets)} nets, not two")
    sides = [_on_out(net, ports[1]) for net in nets]
    if sides.count(True) != 1:
        raise ValueError(f"strap {tokens[0]} ({' '.join(nets)}): {sides.count(True)} of its nets are on {ports[1]}")
    follower, load = nets if sides[1] else nets[::-1]

    # ngspice leaves a repeated port name unconnected, so a net that is
    # already a port comes out under an alias tied to it by a 0 V source.
    extra, ties = [], []
    taken = {port.casefold() for port in ports}
    for net in (follower, load):
        if net.casefold() in taken:
            alias = f"{net}_probe"
            ties.append(f"Vtie_{net} {alias} {net} 0")
            net = alias
        extra.append(net)
        taken.add(net.casefold())

    probed = f"{cell}_probed"
    closing = ".ends" if len(words[ends]) == 1 else f".ends {probed}"
    dropped = set(groups[head]) | set(groups[straps[0]]) | set(groups[ends])
    body = [lines[number] for group in groups[head + 1:ends] for number in group if number not in dropped]
    before = [lines[number] for group in groups[:head] for number in group]
    after = [lines[number] for group in groups[ends + 1:] for number in group]
    out = before + [" ".join([".subckt", probed] + ports + extra + options)] + body + ties + [closing] + after
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def expose(text, cell, nets):
    """The netlist with inner nets of cell added to its ports, so that a bench can hold them."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] and [word.casefold() for word in line.split()[:2]] == [".subckt", cell.casefold()]]
    if len(heads) != 1:
        raise ValueError(f"the netlist defines {cell} {len(heads)} times, not once")
    head = heads[0]
    if head + 1 < len(lines) and lines[head + 1].lstrip().startswith("+"):
        raise ValueError(f"the .subckt line of {cell} runs on to a second line")
    ends = next((index for index in range(head + 1, len(lines))
                 if [word.casefold() for word in lines[index].split()[:1]] == [".ends"]), None)
    if ends is None:
        raise ValueError(f"{cell} has no .ends")
    ports = {word.casefold() for word in lines[head].split()[2:] if "=" not in word}
    inside = {word.casefold() for line in lines[head + 1:ends] if not line.lstrip().startswith("*")
              for word in line.split()[1:]}
    for net in nets:
        if net.casefold() in ports:
            raise ValueError(f"{net} is already a port of {cell}")
        if net.casefold() not in inside:
            raise ValueError(f"{cell} has no net {net}")
    # ngspice leaves a repeated port name unconnected
    if len({net.casefold() for net in nets}) != len(nets):
        raise ValueError(f"a net is named twice in {' '.join(nets)}")
    words = lines[head].split()
    at = next((index for index, word in enumerate(words) if "=" in word), len(words))
    lines[head] = " ".join(words[:at] + list(nets) + words[at:])
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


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
