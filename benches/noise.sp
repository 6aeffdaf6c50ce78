milcor noise: pga output noise with the excitation on the pin and on the dump, 20 kohm sensor, high bandwidth

.param pin=1

xbias iref en vbpc vbn vbnc vcm vzero vdd 0 bias
xexc lo hi hi hi hi hi hi lo lo lo lo lo hi lo ssb srb sdb lo sense refr iref vbpc vdd 0 exc
xpga sense refr hi lo lo lo lo vcm pout pout iref vbpc vbn vbnc vdd 0 pga

* next stage: bank a sampling, bank b dumping, integrator zeroing
xint pout vzero vout vout hi lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo hi hi
+ hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo hi hi lo iref vdd 0 integrator
radc vout adc 1k
cadc adc 0 2p

vdd vdd 0 {vdd}
iref iref 0 1u
ven en_src 0 {vdd}
ren en_src en 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* excitation on the sense pin or on the dump, code 31 with the half step
vssb ssb_s 0 {(1-pin)*vdd}
rssb ssb_s ssb 1k
vsrb srb_s 0 {vdd}
rsrb srb_s srb 1k
vsdb sdb_s 0 {pin*vdd}
rsdb sdb_s sdb 1k

* sensor and board wiring; the noise is referred to vsens, in series with the sensor
rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b sg 20k
vsens sg 0 dc 0 ac 1
rref refr 0 20k

* output held at mid-scale through the sampled reference, and the dc loop
* closed through noiseless resistors far above the capacitor impedances
bmid mid 0 v=v(vcm)+0.25
rmid mid xpga.inp 10g noisy=0
rdc pout xpga.inn 10g noisy=0

.control
ac dec 20 1k 100meg
let gain = abs(v(pout))
meas ac gain_lf find gain at=20k
meas ac fc_loop when gain={gain_lf/sqrt(2)} fall=1
set gain = "$&gain_lf"
let fc_khz = fc_loop/1000
set fckhz = "$&fc_khz"
print fc_loop > fc.txt
noise v(pout) vsens dec 20 1 100meg
setplot noise1
let s = onoise_spectrum/$gain
wrdata noise_pin.txt s
setplot ac1
alterparam pin = 0
reset
noise v(pout) vsens dec 20 1 100meg
setplot noise3
let s = onoise_spectrum/$gain
wrdata noise_dump.txt s
echo "pga_gain = $gain"
echo "fc_loop_khz = $fckhz"
.endc
.end
