milcor pga loop gain, opened between the ota output and its feedback capacitor, into a sampling bank

.param bw=1

xbias iref en vbpc vbn vbnc vcm vzero vdd 0 bias
xpga sense refr ms mr rst lo bwlo vcm pout pfb iref vbpc vbn vbnc vdd 0 pga
vt pout pfb dc 0 ac 1

* next stage: bank a sampling, bank b dumping, integrator zeroing so that its dc point is defined
xint pout vzero vout vout hi lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo hi hi
+ hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo hi hi lo iref vdd 0 integrator
cout vout 0 2p

vdd vdd 0 {vdd}
iref iref 0 1u
ven en_src 0 {vdd}
ren en_src en 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vms ms_src 0 {vdd}
rms ms_src ms 1k
vmr mr_src 0 0
rmr mr_src mr 1k
vrst rst_src 0 0
rrst rst_src rst 1k
* output held at mid-scale, 250 mV above vcm, through the sampled reference
bmid mid 0 v=v(vcm)+0.25
rmid mid xpga.inp 1g
* dc loop closed through 1 gohm, which outweighs the gate leakage and lies, far above the feedback capacitor's impedance near crossover
rdc pout xpga.inn 1g
vbw bw_src 0 {(1-bw)*vdd}
rbw bw_src bwlo 1k

* sensor and board wiring on the selected pin
rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b 0 10k
rref refr 0 20k

.control
op
ac dec 20 10 100meg
let loop = -v(pout)/v(pfb)
let mag = abs(loop)
let phase = cph(loop)*180/pi
meas ac fu when mag=1 fall=1
meas ac ph_fu find phase at=fu
meas ac mid_gain find mag at=20k
let pm_deg = 180 + ph_fu
let fu_khz = fu/1000
let omega_t = 2*pi*fu*5u
let mid_gain_db = 20*log10(mid_gain)
echo "pm_deg = $&pm_deg"
echo "fu_khz = $&fu_khz"
echo "omega_t = $&omega_t"
echo "mid_gain_db = $&mid_gain_db"
.endc
.end
