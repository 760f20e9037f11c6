# agc: transimpedance at 10 MHz against DC input, the DC transfer curve and an average-current step
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tarps import tiabench  # noqa: E402

raise SystemExit(tiabench.agc_command())
