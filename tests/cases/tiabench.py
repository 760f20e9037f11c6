"""ngspice output for the TIA bench tests."""

# the ac deck's printout as ngspice gives it in batch mode
AC_OUTPUT = """
Circuit: * ac with the coefficient restored

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

vin_v = 7.51234e-01
No. of Data Rows : 1031
zt10                =  7.017325e+01
ztmax               =  7.041070e+01 at=  2.818383e+08
corner              =  5.123456e+08
zt_ohm = 3.17462e+03
bw_mhz = 512.3456
peaking_db = 0.23745
"""
AC_FIGURES = {"zt_ohm": 3174.62, "bw_mhz": 512.3456, "peaking_db": 0.23745, "vin_v": 0.751234}

SIGNOFF = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES")
