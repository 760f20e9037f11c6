* tarps_tia as its Verilog-A model, for a testbench that loads the OpenVAF build of blocks/tia/tia.va (make va)
.model tarps_tia_va tarps_tia_va
.subckt tarps_tia in out agc vdd vss
N1 in out agc vdd vss tarps_tia_va
.ends tarps_tia
