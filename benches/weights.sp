milcor capacitor weights: 20 kohm read at m = 1, 2, 4, 8 and 16, then at m = 8 with low bandwidth, fixed code

.include netlist/milcor_core.spice
.include netlist/milcor.spice

.option method=gear klu

xdut vdd 0 sense refr iref vcal clk en msel2 msel1 msel0 bw lo hi hi hi hi hi hi vout vzero ready milcor_fixed

* supply and bench references
vdd vdd 0 {vdd}
iref iref 0 1u
bcal vcal_src 0 v=v(vzero)+0.5
rcal vcal_src vcal 1k

* clock and digital inputs through 1 kohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 2.5u 5u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
ren en_src en 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* msel steps early in each hold: 0, 1, 2, 3, 4, then 3 with bw low; the bw change restarts
* the sequencer, so it waits until the m = 16 reading has been taken
vm2 m2_src 0 pwl(0 0 405u 0 405.001u {vdd} 652u {vdd} 652.001u 0)
rm2 m2_src msel2 1k
vm1 m1_src 0 pwl(0 0 165u 0 165.001u {vdd} 405u {vdd} 405.001u 0 652u 0 652.001u {vdd})
rm1 m1_src msel1 1k
vm0 m0_src 0 pwl(0 0 85u 0 85.001u {vdd} 165u {vdd} 165.001u 0 265u 0 265.001u {vdd} 405u {vdd} 405.001u 0 652u 0 652.001u {vdd})
rm0 m0_src msel0 1k
vbw bw_src 0 pwl(0 {vdd} 652u {vdd} 652.001u 0)
rbw bw_src bw 1k

* board wiring and sensor
rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b 0 20k
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

* housekeeping adc inputs
radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p
cready ready 0 10f

.control
* from zero volts, as at power-up
save v(vout) v(vzero) v(ready)
tran 200n 860u uic
let rd = v(vout)-v(vzero)
let r = vector(6)
let k = 0
while k < 6
  let kk = k + 1
  meas tran tk when v(ready)=0.6 rise=$&kk
  meas tran rk avg rd from={tk+10u} to={tk+30u}
  let r[k] = rk
  let k = k + 1
end
let dev = abs(r/r[0]-1)*100
let m_spread_pct = vecmax(dev[1,4])
let bw0_pct = dev[5]
let r_m1_mv = r[0]*1000
let r_m16_mv = r[4]*1000
echo "r_m1_mv = $&r_m1_mv"
echo "r_m16_mv = $&r_m16_mv"
echo "m_spread_pct = $&m_spread_pct"
echo "bw0_pct = $&bw0_pct"
.endc
.end
