# pwd: pulse-width distortion at 622.08 Mb/s, PRBS7 from 0 to 1 mA, preset from the agc bench's ramp
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tarps import tiabench  # noqa: E402

raise SystemExit(tiabench.pwd_command())
