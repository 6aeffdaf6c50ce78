milcor pga loop gain, opened between the ota output and its feedback capacitor, into a sampling bank

.param bw=1
.param bank=1

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xpga sense refr ms mr rst lo bwlo vzero pout pfb vbp vbpc vbn vbnc vdd 0 pga
vt pout pfb dc 0 ac 1

* next stage: bank a sampling (bank=1) or dumped as in LAST and HOLD (bank=0), bank b dumped,
* integrator zeroing so that its dc point is defined
xint pout vzero vout vout alp alpb alz alz alz alz alz lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo
+ lo hi hi hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo hi hi lo vbp vdd 0 integrator
valp alp_src 0 {bank*vdd}
ralp alp_src alp 1k
valpb alpb_src 0 {(1-bank)*vdd}
ralpb alpb_src alpb 1k
ralz alpb_src alz 1k

* housekeeping adc inputs
radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p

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
* inp held at vzero as after reset, and the output at mid-scale, 250 mV above vcm, by a level
* shift in the dc loop. both paths are 1 gohm so that the gate leakage of the pair moves the
* two inputs alike, and far above the feedback capacitor's impedance near crossover.
rinp vzero xpga.inp 1g
bdc dcfb 0 v=v(pout)-0.25
rdc dcfb xpga.inn 1g
vbw bw_src 0 {(1-bw)*vdd}
rbw bw_src bwlo 1k

* sensor, reference resistor and their board wiring
rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b 0 10k
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

.control
op
let out_mv = (v(pout)-v(vcm))*1000
let tail_mv = (v(vdd)-v(xpga.tail))*1000
echo "out_above_vcm_mv = $&out_mv"
echo "tail_headroom_mv = $&tail_mv"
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
