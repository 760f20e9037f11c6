"""ngspice raw files and printouts for the agc bench tests."""


def kind(name):
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") else "voltage"


def raw(names, rows):
    """An ASCII raw file laid out as ngspice writes it, one row of values per point."""
    lines = ["Title: * agc bench", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind(name)}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


# op and a one-point ac run, printed in batch mode
def printout(vin, vout, zt):
    return f"""
Note: Compatibility modes selected: hs a


Circuit: * agc bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
v(in) = {vin:.6e}
v(out) = {vout:.6e}
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
mag(v(out)) = {zt:.6e}
Note: Simulation executed from .control section
"""


DIVIDER = """* divider for the raw reader
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
set filetype=ascii
dc V1 0 2 0.5
write x.raw
.endc
.end
"""
