* TIA noise: input current noise to 470 MHz and the sensitivity at 0.9 A/W; noise.py runs it with resistor body noise
Vdd vdd 0 {vdd}
Iin in 0 dc 0 ac 1
Cpd in 0 0.6p
Cload out 0 100f
X1 in out agc vdd 0 tarps_tia
.nodeset v(in)=0.75 v(out)=0.75 v(x1.xsig.n1)=0.8 v(x1.xsig.n2)=0.8 v(x1.xsig.n3)=0.75 v(x1.xsig.fsrc)=0.75
+ v(x1.xctl.ina)=0.75 v(agc)=0.6 v(x1.e)=0.55 v(x1.xctl.sr)=0.75

.control
set num_threads=1
noise v(out) Iin dec 50 10k 470meg
setplot noise2
let noise = inoise_total*1e9
let sens = 10*log10(1000*6.5*inoise_total/0.9)
echo "noise_na = $&noise"
echo "sens_dbm = $&sens"
.endc
.end
