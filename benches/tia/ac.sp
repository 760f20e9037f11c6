* TIA ac: transimpedance, bandwidth, peaking and input level, no light
Vdd vdd 0 {vdd}
Iin in 0 dc 0 ac 1
Cpd in 0 0.6p
Cload out 0 100f
X1 in out agc vdd 0 tarps_tia
.nodeset v(in)=0.75 v(out)=0.75 v(x1.xsig.n1)=0.8 v(x1.xsig.n2)=0.8 v(x1.xsig.n3)=0.75 v(x1.xsig.fsrc)=0.75
+ v(x1.xctl.ina)=0.75 v(agc)=0.6 v(x1.e)=0.55 v(x1.xctl.sr)=0.75

.control
set num_threads=1
op
let vin = v(in)
echo "vin_v = $&vin"

ac dec 100 1meg 20g
let zt = db(v(out))
meas ac zt10 find zt at=10meg
meas ac ztmax max zt from=10meg to=20g
let edge = zt10 - 3
meas ac corner when zt = edge fall=1
let zt_ohm = 10^(zt10/20)
let bw = corner/1e6
let peaking = ztmax - zt10
echo "zt_ohm = $&zt_ohm"
echo "bw_mhz = $&bw"
echo "peaking_db = $&peaking"
.endc
.end
