"""The CPU time of one PRBS7 eye run of the post-amplifier at tt, the first measure for the eye rows' budget.

Two periods of 622.08 Mb/s PRBS7 of vpp at vcm with 100 ps edges, 40 time steps a UI at most, on the schematic with
the resistor coefficient restored, from the operating point at the pattern's mean. Prints the ngspice CPU seconds
(user and system, of the transient run alone and of the power-up run before it) and the differential peak-to-peak
seen over the second period, which only shows that the output switched; the eye figures are the eye bench's.

    python3 -m blocks.postamp.eyecost build/schematic/tarps_postamp.spice --work build/eyecost
"""

import argparse
import os
import resource
import time
from pathlib import Path

import numpy as np

from tarps import kit, pwdbench

from . import bench

UI_S = 1 / 622.08e6
EDGE_S = 100e-12
STEPS_PER_UI = 40
PERIODS = 2


def source(vcm, vpp, periods=PERIODS):
    """PRBS7 NRZ from vcm - vpp/2 to vcm + vpp/2, starting at the pattern's mean."""
    text = pwdbench.source(pwdbench.pattern(), amplitude=vpp, periods=periods, tail=0, ui=UI_S, edge=EDGE_S)
    values = [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]
    pairs = zip(values[0::2], values[1::2])
    return "Vin src 0 pwl(" + " ".join(f"{t:.6e} {vcm - vpp / 2 + v:.6e}" for t, v in pairs) + ")"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(netlist_path, folder, vcm=0.75, vpp=0.004, vdd=1.5, temp=27):
    folder = Path(folder)
    text = bench.restored(Path(netlist_path).read_text(), temp, "typ")
    header = kit.header("tt", "typ", "typ", vdd, temp)
    start = child_cpu()
    nodes = bench.preset(text, header, vdd, vcm, folder / "preset")
    preset_cpu = child_cpu() - start
    step = UI_S / STEPS_PER_UI
    stop = PERIODS * len(pwdbench.pattern()) * UI_S
    deck = (f"* post-amplifier PRBS7 eye, CPU measure\n{header}{text}\n" + bench.surroundings(vdd, source(vcm, vpp))
            + bench.nodesets(nodes) + ".control\nset wr_singlescale\n"
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata eye.txt v(outp)-v(outn)\n.endc\n.end\n")
    start, wall = child_cpu(), time.monotonic()
    kit.ngspice(deck, folder)
    tran_cpu, wall = child_cpu() - start, time.monotonic() - wall
    data = np.loadtxt(folder / "eye.txt", ndmin=2)
    second = data[:, 0] >= stop / 2
    if not np.any(second):
        raise ValueError("the run has no second period")
    return {"tran_cpu_s": tran_cpu, "preset_cpu_s": preset_cpu, "wall_s": wall, "points": len(data),
            "swing_mv": (data[second, 1].max() - data[second, 1].min()) * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist")
    parser.add_argument("--work", default="build/eyecost")
    args = parser.parse_args(argv)
    found = run(args.netlist, args.work)
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    print(f"threads = {os.environ.get('OMP_NUM_THREADS', '1 (set num_threads=1)')}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
