# acquire: the post-amplifier's acquire bench on a copy of the netlist with the res_xhigh_po temperature coefficient restored
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from blocks.postamp import bench  # noqa: E402

raise SystemExit(bench.main(["acquire"]))
