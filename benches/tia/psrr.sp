* TIA psrr: 1 V on vdd, no light, rejection at 10 MHz at the output
Vdd vdd 0 dc {vdd} ac 1
Iin in 0 dc 0
Cpd in 0 0.6p
Cload out 0 100f
X1 in out agc vdd 0 tarps_tia
.nodeset v(in)=0.75 v(out)=0.75 v(x1.xsig.n1)=0.8 v(x1.xsig.n2)=0.8 v(x1.xsig.n3)=0.75 v(x1.xsig.fsrc)=0.75
+ v(x1.xctl.ina)=0.75 v(agc)=0.6 v(x1.e)=0.55 v(x1.xctl.sr)=0.75

.control
set num_threads=1
ac dec 20 1meg 100meg
let rejection = -db(v(out))
meas ac psrr find rejection at=10meg
echo "psrr_db = $&psrr"
.endc
.end
