milcor integrator loop gain on the integrator cell alone, opened between the ota output and its feedback switches, in transfer, hold and auto-zero

.param xfer=0 hold=0 zero=1

xint in vzero vout vfb alp alpb alz4 alz3 alz2 alz1 alz0 lo lo lo lo lo hi hi hi arz1 hi ars4 ars3
+ ars2 ars1 ars0 lo hi hi hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo rst rst o vbp
+ vdd 0 integrator
vt vout vfb dc 0 ac 1

* bias as in the bias cell: the wide-finger diode that the ota mirrors, fed from iref through the
* nmos diode, vcm from its resistor string, and the vzero buffer
iref iref 0 1u
xmb1 iref iref vdd vdd sg13_lv_pmos w=19.5u l=10u ng=65
xmb3 vbn_casc iref vdd vdd sg13_lv_pmos w=4.8u l=10u ng=16
xmb19 vbn_casc vbn_casc vbn 0 sg13_lv_nmos w=1.1u l=2u ng=1
xmb4 vbn vbn 0 0 sg13_lv_nmos w=1.1u l=10u ng=1
xmb6 vbp vbp vdd vdd sg13_lv_pmos w=9.6u l=10u ng=2
xmb20 vbp vbn_casc vbp_sink 0 sg13_lv_nmos w=2.2u l=2u ng=2
xmb7 vbp_sink vbn 0 0 sg13_lv_nmos w=2.2u l=10u ng=2
xmb12 vcm iref vdd vdd sg13_lv_pmos w=9.6u l=10u ng=32
xrb3 vcm rb2 0 rppd w=0.5u l=274u m=1 b=0
xrb2 rb2 rb1 0 rppd w=0.5u l=274u m=1 b=0
xrb1 rb1 rb0 0 rppd w=0.5u l=274u m=1 b=0
xrb0 rb0 0 0 rppd w=0.5u l=274u m=1 b=0
xcb2 vcm 0 cap_cmim w=25.8u l=25.8u m=1
xmb13 btail iref vdd vdd sg13_lv_pmos w=38.4u l=10u ng=128
xmb14 bmirror vcm btail btail sg13_lv_pmos w=4u l=1u ng=1
xmb15 vzero vzero btail btail sg13_lv_pmos w=4u l=1u ng=1
xmb16 bmirror bmirror 0 0 sg13_lv_nmos w=4u l=2u ng=1
xmb17 vzero bmirror 0 0 sg13_lv_nmos w=4u l=2u ng=1
xcb1 vzero 0 cap_cmim w=81.6u l=81.6u m=1

* next stages: the comparator's input branch with its clock low, and the housekeeping adc
xcm7 cdn lo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcm5 cdn cdp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xcm6 cdp cdn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xcm8 cdp lo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcm3 cdn cdp cxp 0 sg13_lv_nmos w=1u l=0.5u ng=1
xcm4 cdp cdn cxn 0 sg13_lv_nmos w=1u l=0.5u ng=1
xcm9 cxp lo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcm1 cxp vout ctail 0 sg13_lv_nmos w=5u l=5u ng=1
xcm2 cxn vcal ctail 0 sg13_lv_nmos w=5u l=5u ng=1
xcm10 cxn lo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcm11 ctail lo cfoot 0 sg13_lv_nmos w=0.15u l=10u ng=1
xcm12 cfoot vdd 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
bcal vcal 0 v=v(vzero)+0.5
radc vout adc 1k
cadc adc 0 2p

vdd vdd 0 {vdd}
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
