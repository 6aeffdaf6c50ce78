milcor charge per transfer: sense pin shorted, one frame at a fixed m and code, vout - vzero logged every cycle

.include netlist/milcor_core.spice
.include netlist/milcor.spice

.param msel=4
.option method=gear klu

* m as a level, for the control block
vm m_level 0 {pwr(2,msel)}

xdut vdd 0 0 refr iref vcal clk en m2 m1 m0 bw lo hi hi hi hi hi hi vout vzero ready milcor_fixed

vdd vdd 0 {vdd}
iref iref 0 1u
bcal vcal_src 0 v=v(vzero)+0.5
rcal vcal_src vcal 1k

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
vm2 m2_src 0 {vdd*floor(msel/4)}
rm2 m2_src m2 1k
vm1 m1_src 0 {vdd*(floor(msel/2)-2*floor(msel/4))}
rm1 m1_src m1 1k
vm0 m0_src 0 {vdd*(msel-2*floor(msel/2))}
rm0 m0_src m0 1k

rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p
cready ready 0 10f

.control
save v(vout) v(vzero) v(xdut.xcore.xint.sum) v(m_level)
tran 200n 265u uic
let rd = v(vout)-v(vzero)
let sd = v(xdut.xcore.xint.sum)-v(vzero)

* cycle 11 is the frame's reset and cycle 12 its settle, the hold starts 2m + 4 cycles later;
* v(sum) - vzero is read at the end of each cycle, after the transfer has settled
let m = v(m_level)[0]
let k = 1
while k < 52
  meas tran level find rd at={k*5u+4.5u}
  meas tran node find sd at={k*5u+4.5u}
  let level_uv = level*1e6
  let node_uv = node*1e6
  echo "cycle $&k $&level_uv $&node_uv"
  let k = k + 1
end
let hold_start = (11+2*m+4)*5u
meas tran held avg rd from=$&hold_start to={hold_start+20u}
meas tran sum_start find sd at=64.5u
meas tran sum_end find sd at={hold_start-0.5u}
let reading_uv = held/8*1e6
let per_transfer_uv = held/(2*m)*1e6
let sum_start_uv = sum_start*1e6
let sum_end_uv = sum_end*1e6
echo "reading_uv = $&reading_uv"
echo "per_transfer_uv = $&per_transfer_uv"
echo "sum_start_uv = $&sum_start_uv"
echo "sum_end_uv = $&sum_end_uv"
.endc
.end
