milcor integrator loop gain, opened between the ota output and its feedback switches, in transfer, hold and auto-zero

.param xfer=0 hold=0 zero=1

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xint in vzero vout vfb alp alpb alz4 alz3 alz2 alz1 alz0 lo lo lo lo lo hi hi hi arz1 hi ars4 ars3
+ ars2 ars1 ars0 lo hi hi hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo rst rst o vbp
+ vdd 0 integrator
vt vout vfb dc 0 ac 1

* next stages: comparator idle, housekeeping adc
xcmp vout vcal lo cmp vdd 0 comparator
bcal vcal 0 v=v(vzero)+0.5
radc vout adc 1k
cadc adc 0 2p

vdd vdd 0 {vdd}
iref iref 0 1u
ven en_src 0 {vdd}
ren en_src en 1k
rin vcm in 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* bank a: samples in hold and zero; in transfer its one-unit group (m = 16) moves up
valp alp_s 0 {(1-xfer)*vdd}
ralp alp_s alp 1k
valpb alpb_s 0 {xfer*vdd}
ralpb alpb_s alpb 1k
valz alz_s 0 {xfer*vdd}
ralz4 alz_s alz4 1k
ralz3 alz_s alz3 1k
ralz2 alz_s alz2 1k
ralz1 alz_s alz1 1k
ralz0 alz_s alz0 1k
varz arz_s 0 {(1-xfer)*vdd}
rarz1 arz_s arz1 1k
vars ars_s 0 {xfer*vdd}
rars1 ars_s ars1 1k
rars4 lo ars4 1k
rars3 lo ars3 1k
rars2 lo ars2 1k
rars0 lo ars0 1k

* integrator reset and output switch
vrst rst_s 0 {zero*vdd}
rrst rst_s rst 1k
vo o_s 0 {(1-zero)*vdd}
ro o_s o 1k

* dc paths for the floating summing node and ota input, far above the
* capacitor impedances near crossover
rdc1 vout xint.inn 1g
rdc2 xint.sum vzero 1g

.control
let pm = vector(3)
let fus = vector(3)
let k = 0
while k < 3
  if k = 0
    alterparam xfer = 1
    alterparam hold = 0
    alterparam zero = 0
  end
  if k = 1
    alterparam xfer = 0
    alterparam hold = 1
    alterparam zero = 0
  end
  if k = 2
    alterparam xfer = 0
    alterparam hold = 0
    alterparam zero = 1
  end
  reset
  ac dec 20 10 100meg
  let loop = -v(vout)/v(vfb)
  let mag = abs(loop)
  let phase = cph(loop)*180/pi
  meas ac fu when mag=1 fall=1
  meas ac ph_fu find phase at=fu
  let pm[k] = 180 + ph_fu
  let fus[k] = fu
  let k = k + 1
end
let pm_transfer = pm[0]
let pm_hold = pm[1]
let pm_zero = pm[2]
let pm_deg = vecmin(pm)
let fu_transfer_khz = fus[0]/1000
echo "pm_transfer = $&pm_transfer"
echo "pm_hold = $&pm_hold"
echo "pm_zero = $&pm_zero"
echo "fu_transfer_khz = $&fu_transfer_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
