milcor open sense pin: one m = 8 frame with a fixed code and no sensor, which must read above full scale

.include netlist/milcor_core.spice
.include netlist/milcor.spice

.option method=gear klu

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

* board wiring with nothing beyond it
rws sense sense_b 1
cws sense_b 0 10p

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
save v(vout) v(vzero) v(ready)
tran 200n 186u uic
meas tran t1 when v(ready)=0.6 rise=1
let rd = v(vout)-v(vzero)
meas tran ropen avg rd from={t1+10u} to={t1+30u}
let open_mv = ropen*1000
echo "open_mv = $&open_mv"
.endc
.end
