milcor vzero buffer loop gain, opened at its feedback gate, with a sampling bank, a dumped bank and the adc on vzero

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
vt vzero xbias.vzero_sense dc 0 ac 1
xpga sense refr hi lo lo lo lo vcm pout pout vbp vbpc vbn vbnc vdd 0 pga

* next stage: bank a sampling pout against vzero, bank b dumped to vzero, integrator zeroing
xint pout vzero vout vout hi lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo hi hi
+ hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo hi hi lo vbp vdd 0 integrator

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

* pga inputs held as in a frame, output at mid-scale
rinp vcm xpga.inp 1g
bdc dcfb 0 v=v(pout)-0.25
rdc dcfb xpga.inn 1g

* sensor, reference resistor and their board wiring
rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b 0 10k
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

.control
op
let vzero_mv = v(vzero)*1000
echo "vzero_mv = $&vzero_mv"
ac dec 20 10 1g
let loop = -v(vzero)/v(xbias.vzero_sense)
let mag = abs(loop)
let phase = cph(loop)*180/pi
meas ac fu when mag=1 fall=1
meas ac ph_fu find phase at=fu
meas ac dc_gain find mag at=10
let pm_deg = 180 + ph_fu
let fu_khz = fu/1000
let dc_gain_db = 20*log10(dc_gain)
echo "pm_deg = $&pm_deg"
echo "fu_khz = $&fu_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
