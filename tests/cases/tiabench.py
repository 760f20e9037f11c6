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

# a bias cell and the probed TIA around it, with an instance parameter on the .subckt line
NETLIST = """* tarps_tia with the probe in place
.subckt tarps_bias vdd vss nbias
R1 vdd mid 10k
R2 mid nbias 10k
.ends
.subckt tarps_tia_probed in out agc vdd vss probe_follower probe_out mult=1
* sense is left to the bench
XM1 gate in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XM2 gate agc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2
XM3 ina out vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2
+ mult=2 m=2
x1 vdd vss nbias tarps_bias
.ends
.end
"""
