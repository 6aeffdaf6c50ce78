milcor whole circuit: start-up trim on refr, then readings of 10 kohm and 20 kohm at m = 8

.include netlist/milcor_core.spice
.include netlist/milcor.spice

.param rmid=10k rfull=20k
* charge tolerance three times the default, which cuts the iterations at the clock edges by a quarter;
* this bench's figures at tt moved by under a tenth of their margins (the offset bench's did not)
.option method=gear klu chgtol=3e-14

xdut vdd 0 sense refr iref vcal clk en msel2 msel1 msel0 bw vout vzero ready milcor

* supply and bench references
vdd vdd 0 {vdd}
vibench iref ibench 0
iref ibench 0 1u
bcal vcal_src 0 v=v(vzero)+0.5
rcal vcal_src vcal 1k

* clock and digital inputs through 1 kohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 2.5u 5u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
ren en_src en 1k
vm2 m2_src 0 0
rm2 m2_src msel2 1k
vm1 m1_src 0 {vdd}
rm1 m1_src msel1 1k
vm0 m0_src 0 {vdd}
rm0 m0_src msel0 1k
vbw bw_src 0 {vdd}
rbw bw_src bw 1k

* board wiring and sensors; the sensor changes in the hold of each frame
rws sense sense_b 1
cws sense_b 0 10p
vrs rsens 0 pwl(0 {rmid} 380u {rmid} 381u {rfull})
bsens sense_b 0 i=v(sense_b)/v(rsens)
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 {rfull}

* housekeeping adc inputs
radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p
cready ready 0 10f

.control
* the run starts from zero volts, as at power-up, because the operating point of the
* switched-capacitor nodes is undefined until the first reset
save v(vout) v(vzero) v(ready) i(vdd) i(vibench) v(xdut.trim_n5) v(xdut.trim_n4) v(xdut.trim_n3) v(xdut.trim_n2) v(xdut.trim_n1) v(xdut.trim_n0)
tran 200n 542u uic
meas tran t1 when v(ready)=0.6 rise=1
meas tran t1_end when v(ready)=0.6 fall=1
meas tran t2 when v(ready)=0.6 rise=2
meas tran t2_end when v(ready)=0.6 fall=2
let rd = v(vout)-v(vzero)
meas tran r10 avg rd from={t1+10u} to={t1+30u}
meas tran r20 avg rd from={t2+10u} to={t2+30u}
meas tran idd avg i(vdd) from={t2-100u} to={t2+40u}
meas tran ibench avg i(vibench) from={t2-100u} to={t2+40u}
let midscale_error_pct = abs(r10-0.25)/0.5*100
let gain_error_pct = abs(r20/0.5-1)*100
* the bench reference current flows from vdd through the bias diode, so it is taken out
let idd_ua = (-idd-ibench)*1e6
let reading_10k_mv = r10*1000
let reading_20k_mv = r20*1000
echo "midscale_error_pct = $&midscale_error_pct"
echo "gain_error_pct = $&gain_error_pct"
echo "idd_ua = $&idd_ua"
echo "reading_10k_mv = $&reading_10k_mv"
echo "reading_20k_mv = $&reading_20k_mv"

* worst single instant while ready is high, since the adc may sample at any of them
meas tran r10_min min rd from={t1} to={t1_end}
meas tran r10_max max rd from={t1} to={t1_end}
meas tran r20_min min rd from={t2} to={t2_end}
meas tran r20_max max rd from={t2} to={t2_end}
let worst = vector(2)
let worst[0] = abs(r10_min-0.25)
let worst[1] = abs(r10_max-0.25)
let held_midscale_error_pct = vecmax(worst)/0.5*100
let worst[0] = abs(r20_min/0.5-1)
let worst[1] = abs(r20_max/0.5-1)
let held_gain_error_pct = vecmax(worst)*100
let held_10k_min_mv = r10_min*1000
let held_10k_max_mv = r10_max*1000
let held_20k_min_mv = r20_min*1000
let held_20k_max_mv = r20_max*1000
echo "held_midscale_error_pct = $&held_midscale_error_pct"
echo "held_gain_error_pct = $&held_gain_error_pct"
echo "held_10k_min_mv = $&held_10k_min_mv"
echo "held_10k_max_mv = $&held_10k_max_mv"
echo "held_20k_min_mv = $&held_20k_min_mv"
echo "held_20k_max_mv = $&held_20k_max_mv"
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level find v(xdut.trim_n$bit) at={t1+20u}
  if level < 0.6
    let code = code + weight
  end
  let weight = weight/2
end
meas tran ready_level find v(ready) at={t1+20u}
let ready_at_reading = 0
if ready_level > 0.6
  let ready_at_reading = 1
end
echo "trim_code = $&code"
echo "ready_at_reading = $&ready_at_reading"
.endc
.end
