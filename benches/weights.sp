milcor capacitor weights: 20 kohm read at m = 1, then at m = 2^mk with bandwidth bwk, fixed code

.include netlist/milcor_core.spice
.include netlist/milcor.spice

.param mk=4 bwk=1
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

* msel steps early in the first hold and takes effect at the next reset; a bw change
* restarts the sequencer at once, so it waits until the m = 1 reading has been taken
vm2 m2_src 0 pwl(0 0 85u 0 85.001u {vdd*floor(mk/4)})
rm2 m2_src msel2 1k
vm1 m1_src 0 pwl(0 0 85u 0 85.001u {vdd*(floor(mk/2)-2*floor(mk/4))})
rm1 m1_src msel1 1k
vm0 m0_src 0 pwl(0 0 85u 0 85.001u {vdd*(mk-2*floor(mk/2))})
rm0 m0_src msel0 1k
vbw bw_src 0 pwl(0 {vdd} 110u {vdd} 110.001u {vdd*bwk})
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

* the second frame holds from 140 us + 10 us per m, also after a bw change, and the run ends
* just after ready falls 40 us later
.tran 200n {181u+pwr(2,mk)*10u} uic

.control
* from zero volts, as at power-up
save v(vout) v(vzero) v(ready)
run
let rd = v(vout)-v(vzero)
meas tran t1 when v(ready)=0.6 rise=1
meas tran t2 when v(ready)=0.6 rise=2
meas tran t2_end when v(ready)=0.6 fall=2
meas tran r1 avg rd from={t1+10u} to={t1+30u}
meas tran rk avg rd from={t2+10u} to={t2+30u}
let dev_pct = abs(rk/r1-1)*100

* the second reading at its worst single instant while ready is high
meas tran rk_min min rd from={t2} to={t2_end}
meas tran rk_max max rd from={t2} to={t2_end}
let worst = vector(2)
let worst[0] = abs(rk_min/r1-1)
let worst[1] = abs(rk_max/r1-1)
let held_dev_pct = vecmax(worst)*100
let r_m1_mv = r1*1000
let r_mk_mv = rk*1000
echo "r_m1_mv = $&r_m1_mv"
echo "r_mk_mv = $&r_mk_mv"
echo "dev_pct = $&dev_pct"
echo "held_dev_pct = $&held_dev_pct"
.endc
.end
