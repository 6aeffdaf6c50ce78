milcor pga loop gain in reset, opened at the ota output, closed to inn by the reset switch and the feedback capacitor

.param bw=1
.param bank=0

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xpga sense refr hi lo lo hi bwlo vzero pout pfb vbp vbpc vbn vbnc vdd 0 pga
vt pout pfb dc 0 ac 1
iinj 0 pfb dc 0 ac 0

* the reset switch ties out to inn inside the cell, with no node to open between them, so
* the cell's own switch is held open and a copy of it (xpga.xmr) closes the loop from pfb.
* the loop is read with a voltage and a current injection at the break, because the switch
* makes the far side's impedance as low as the ota's output impedance.
xmr pfb hi xpga.inn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* next stage: bank a sampling as in reset (bank=1) or dumped as before the first frame
* (bank=0), bank b dumped, integrator zeroing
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
echo "out_above_vcm_mv = $&out_mv"

* no bank: voltage injection, then current injection
alter @vt[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
let tv = -v(pout)/v(pfb)
set tvplot = $curplot
alter @vt[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let q = -i(vt)/(i(vt)+1)
let r = ({$tvplot}.tv+1)/(q+1)
let loop = ({$tvplot}.tv-r)/(1+r)
let mag = abs(loop)
let phase = cph(loop)*180/pi
meas ac fu when mag=1 fall=1
meas ac ph_fu find phase at=fu
let pm_idle = 180 + ph_fu
let fu_idle = fu/1e6
set pmidle = "$&pm_idle"
set fuidle = "$&fu_idle"

* a sampling bank, as in reset
alterparam bank = 1
reset
alter @vt[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
let tv = -v(pout)/v(pfb)
set tvplot = $curplot
alter @vt[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let q = -i(vt)/(i(vt)+1)
let r = ({$tvplot}.tv+1)/(q+1)
let loop = ({$tvplot}.tv-r)/(1+r)
let mag = abs(loop)
let phase = cph(loop)*180/pi
meas ac fu when mag=1 fall=1
meas ac ph_fu find phase at=fu
let pm_bank = 180 + ph_fu
let fu_bank = fu/1e6

let pm_idle = $pmidle
let pm_deg = pm_bank
if pm_idle < pm_bank
  let pm_deg = pm_idle
end
echo "pm_idle_deg = $pmidle"
echo "fu_idle_mhz = $fuidle"
echo "pm_bank_deg = $&pm_bank"
echo "fu_bank_mhz = $&fu_bank"
echo "pm_deg = $&pm_deg"
.endc
.end
