milcor linearity: readings of 0, 5, 10, 15 and 20 kohm at m = 8 with a fixed code, against their best-fit line

.include netlist/milcor_core.spice
.include netlist/milcor.spice

* charge tolerance three times the default, which cuts the iterations at the clock edges by a quarter;
* this bench's figures at tt moved by under a tenth of their margins (the offset bench's did not)
.option method=gear klu chgtol=3e-14

xdut vdd 0 sense refr iref vcal clk en lo hi hi bw lo hi hi hi hi hi hi vout vzero ready milcor_fixed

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
vbw bw_src 0 {vdd}
rbw bw_src bw 1k

* board wiring and sensor; each m = 8 frame lasts 140 us and the sensor steps late in its hold
rws sense sense_b 1
cws sense_b 0 10p
vrs rsens 0 pwl(0 1m 185u 1m 186u 5k 325u 5k 326u 10k 465u 10k 466u 15k 605u 15k 606u 20k)
bsens sense_b 0 i=v(sense_b)/v(rsens)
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
* from zero volts, as at power-up; the fifth reading ends 745 us in
save v(vout) v(vzero) v(ready)
tran 200n 746u uic
let rd = v(vout)-v(vzero)
let x = vector(5)*5e3
let y = vector(5)
let k = 0
while k < 5
  let kk = k + 1
  meas tran tk when v(ready)=0.6 rise=$&kk
  meas tran rk avg rd from={tk+10u} to={tk+30u}
  let y[k] = rk
  let k = k + 1
end
let xm = mean(x)
let ym = mean(y)
let slope = mean((x-xm)*(y-ym))/mean((x-xm)*(x-xm))
let fit = ym + slope*(x-xm)
let inl_pct_fs = vecmax(abs(y-fit))/0.5*100
let full_scale_mv = (ym + slope*(20e3-xm))*1000
let zero_mv = y[0]*1000
echo "inl_pct_fs = $&inl_pct_fs"
echo "full_scale_mv = $&full_scale_mv"
echo "zero_mv = $&zero_mv"
.endc
.end
