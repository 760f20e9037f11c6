"""Hand-built sizing results and limits files for the sizing tests."""

# points as (name, process, res, vdd, temp)
STRONG = ("ff_rhigh", "ff", "high", 1.65, 0)
WEAK = ("ss_rlow", "ss", "low", 1.35, 85)
RESTORED = ("sf_rlow", "sf", "low", 1.65, 85)
ROOM = ("fs_rhigh", "fs", "high", 1.35, 0)

# loop gain in the nine states, dark first
STRONG_T0 = (20.0, 18.0, 16.0, 14.0, 12.0, 10.0, 8.0, 6.0, 4.0)
WEAK_T0 = (10.0, 9.0, 8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 2.5)
STRONG_PM = 60.0
WEAK_PM = 70.0

# 3125 ohm at T0 = 4 is exactly 2500 ohm closed loop
RESTORED_T0 = 4.0
RESTORED_RF = 3125.0
RESTORED_IDD_A = 0.005

# room above in and its need, V
ROOM_VALUE = 0.30
ROOM_NEED = 0.25
ROOM_T0 = (15.0, 13.5, 12.0, 10.5, 9.0, 7.5, 6.0, 4.5, 3.0)

# AGC figures that pass every AGC row; 240 ohm drops 240 mV at 1 mA, under the 300 mV of room
AGC = {"margin_mv": 100.0, "travel_mv": 300.0, "rfb_ohm": 240.0, "onset_ua": 25.0, "loop_db": 18.0,
       "pm_deg": 60.0, "peak_db": 18.0}
AGC_CHECKS = ("idle_margin_min_mv", "idle_margin_max_mv", "gate_travel_mv", "onset_hand_min_ua",
              "onset_hand_max_ua", "rfb_drop_1ma_mv", "agc_loop_pm_deg")

# rows in the limits file's shape
ROWS = {"zt": {"min": 2500}, "bw": {"min": 400}, "noise": {"max": 200}, "idd": {"max": 6},
        "sensitivity": {"max": -33}, "onset": {"min": 10, "max": 50}}

# check names, one per state, from 0 to 1 mA
STATE_CHECKS = ("t0_state_0ua", "t0_state_3ua", "t0_state_10ua", "t0_state_20ua", "t0_state_30ua",
                "t0_state_50ua", "t0_state_100ua", "t0_state_300ua", "t0_state_1000ua")

# smallest limits file
CORNER = """[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
vdd = 1.5
temp = 27
"""
SPEC = {"zt": "min = 2500", "bw": "min = 400", "noise": "max = 200", "idd": "max = 6",
        "sensitivity": "max = -33", "onset": "min = 10\nmax = 50"}


def limits_text(without=None, corner=True):
    blocks = [CORNER] if corner else []
    blocks += [f'[[spec]]\nname = "{name}"\n{limit}\n' for name, limit in SPEC.items() if name != without]
    return "\n".join(blocks)


GARBLED = '[[spec]]\nname = "zt\nmin = 2500\n'
