"""The kit's model files for an ngspice run at one corner, in the order signoff includes them."""

import os
import shutil
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
EXTREMES = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(value) / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A models under {value}")
    return combined


def header(process="tt", res="typ", cap="typ", vdd=1.5, temp=27):
    """Model includes, temperature and supply for one corner."""
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in EXTREMES:
            raise ValueError(f"{name} {value!r} is not one of {', '.join(EXTREMES)}")
    combined = root()
    continuous = combined / "continuous"
    lines = [f"* {process}, res {res}, cap {cap}, {vdd} V, {temp} C"]
    lines += [f".param {name}=1" if name.endswith("factor") else f".param {name}=0"
              for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor",
                           "mismatch_factor")]
    lines.append(f".include {continuous}/parameters_fet_{process}.spice")
    lines.append(f".include {continuous}/parameters_res_{EXTREMES[res][0]}.spice")
    lines.append(f".include {continuous}/parameters_cap_{EXTREMES[cap][0]}.spice")
    lines += [f".include {continuous}/{name}.spice" for name in MODEL_FILES]
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    rescap = f"res_{EXTREMES[res][1]}__cap_{EXTREMES[cap][1]}"
    lines.append(f".include {combined}/rescap/{rescap}.spice")
    lines.append(f".include {combined}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


# the start-up lines that signoff gives ngspice; outside signoff we give the same, so that both solve alike
STARTUP = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")


def ngspice(deck, folder):
    """Run deck in batch mode in folder; the output text, or an error naming the deck."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or "Error" in output.replace("error_", ""):
        raise RuntimeError(f"ngspice failed on {path}: see run.out")
    return output
