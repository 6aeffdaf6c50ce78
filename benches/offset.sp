milcor offset: sense pin shorted at the pin, fixed code, readings at m = 1 and m = 16

.include netlist/milcor_core.spice
.include netlist/milcor.spice

.option method=gear klu

xdut vdd 0 0 refr iref vcal clk en msel2 msel1 msel0 bw lo hi hi hi hi hi hi vout vzero ready milcor_fixed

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

* m = 1 for the first frame, then m = 16
vm2 m2_src 0 pwl(0 0 85u 0 85.001u {vdd})
rm2 m2_src msel2 1k
rm1 lo msel1 1k
rm0 lo msel0 1k

* reference resistor idle on its pin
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
* from zero volts, as at power-up; ready falls after the m = 16 reading 340 us in
save v(vout) v(vzero) v(ready) v(xdut.xcore.pout)
tran 200n 342u uic
meas tran t1 when v(ready)=0.6 rise=1
meas tran t1_end when v(ready)=0.6 fall=1
meas tran t2 when v(ready)=0.6 rise=2
meas tran t2_end when v(ready)=0.6 fall=2
let rd = v(vout)-v(vzero)

* worst single instant while ready is high, since the adc may sample at any of them
meas tran r1_min min rd from={t1} to={t1_end}
meas tran r1_max max rd from={t1} to={t1_end}
meas tran r16_min min rd from={t2} to={t2_end}
meas tran r16_max max rd from={t2} to={t2_end}
let r1 = r1_max
if abs(r1_min) > abs(r1_max)
  let r1 = r1_min
end
let r16 = r16_max
if abs(r16_min) > abs(r16_max)
  let r16 = r16_min
end
let offset_m1_uv = r1/8*1e6
let offset_m16_uv = r16/8*1e6

* pga output less vzero at the end of each on cycle, where the sampling bank lets go of it;
* the on cycles of an m frame end 10 us + 5m us before its hold, and ready rises a cycle into the hold
let pd = v(xdut.xcore.pout)-v(vzero)
let on_m1 = 0
let on_m16 = 0
let k = 0
while k < 16
  if k < 1
    let at_m1 = t1 - 20.1e-6
    meas tran level find pd at=$&at_m1
    let on_m1 = level
  end
  let at_m16 = t2 - 95.1e-6 - k*5e-6
  meas tran level find pd at=$&at_m16
  let on_m16 = on_m16 + level/16
  let k = k + 1
end
let pga_on_m1_mv = on_m1*1000
let pga_on_m16_mv = on_m16*1000
echo "pga_on_m1_mv = $&pga_on_m1_mv"
echo "pga_on_m16_mv = $&pga_on_m16_mv"
let both = vector(2)
let both[0] = abs(offset_m1_uv)
let both[1] = abs(offset_m16_uv)
let offset_uv = vecmax(both)
echo "offset_m1_uv = $&offset_m1_uv"
echo "offset_m16_uv = $&offset_m16_uv"
echo "offset_uv = $&offset_uv"
.endc
.end
