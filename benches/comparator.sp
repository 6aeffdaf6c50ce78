milcor comparator on the integrator output in hold: trip point after each decision, and a half-step decision within the strobe

.param x=0 clear=0.2

xbias iref en vbpc vbn vbnc vcm vzero vbp avdd 0 bias

* integrator holding after the last transfer: bank a samples, bank b is dumped
xint in vzero vout vout hi lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo hi hi
+ hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo lo hi vbp avdd 0 integrator
rin vcm in 1k

xcmp vout vcal cmp_clk cmp avdd 0 comparator

* strobe gate as in clkgen
xcc cmp_clk strobe_n clk avdd 0 sg13g2_nor2_1

* wire loads of the core, and the adc on vout and vzero
cw10 vout 0 30f
cw11 vcal 0 30f
cw12 cmp_clk 0 30f
cw13 cmp 0 30f
cw83 clk 0 10f
cw129 strobe_n 0 10f
radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p

* the supply node is avdd, because ngspice turns a node named like the vdd parameter into that
* parameter when it stands far along a long instance line
vdd avdd 0 {vdd}
iref iref 0 1u
ven en_src 0 {vdd}
ren en_src en 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* two strobes while clk is low: a short one with vcal moved by clear sets the latch, and a hold
* cycle's second half, after 2.5 us of precharge, decides with vcal back at 500 mV
vclk clk_src 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 1.3u 0 1.301u {vdd} 3.8u {vdd} 3.801u 0 6.3u 0 6.301u {vdd})
rclk clk_src clk 1k
vstrobe strobe_src 0 0
rstrobe strobe_src strobe_n 1k
vclear clear 0 pwl(0 {clear} 1.5u {clear} 1.501u 0)
bcal vcal_src 0 v=v(vzero)+0.5+v(clear)
rcal vcal_src vcal 1k

* vout is set near x above vcal by a dc loop through 1 gohm, which is open over the 6.4 us of a
* run. the integrator's own offset adds to x, so the input is read before the strobe
bdc dcfb 0 v=v(vout)-0.5-{x}
rdc dcfb xint.inn 1g
rsum xint.sum vzero 1g

.option method=gear reltol=1e-4

.control
save v(cmp) v(cmp_clk) v(avdd) v(vout) v(vcal)

* half of one trim step, 0.49 % of 500 mV
let step = 1.225e-3
let trips = vector(2)
let centres = vector(2)
let spans = vector(2)
let steps = vector(2)
let times = vector(2)
let centre = 0
let low = 0
let high = 0
let below = 0
let above = 0
let x = 0
let clear = 0
let missing = 0
let correct = 1
let window = 0
let spans[0] = 10e-3
let spans[1] = 1e-3
let steps[0] = 8
let steps[1] = 5

* trip point after a low decision, then after a high one near it
let pass = 0
while pass < 2
  let clear = 0.2 - 0.4*pass
  alterparam clear = $&clear
  let low = centre - spans[pass]
  let high = centre + spans[pass]
  let k = 0
  while k < steps[pass]
    let x = (low + high)/2
    alterparam x = $&x
    reset
    tran 100n 6.4u
    let half = v(avdd)[0]/2
    meas tran level find v(cmp) at=6.39u
    let difference = v(vout) - v(vcal)
    meas tran input find difference at=3.79u
    meas tran cleared find v(cmp) at=3.7u
    if pass = 0
      if cleared > half
        let missing = 1
      end
    else
      if cleared < half
        let missing = 1
      end
    end
    if level > half
      let high = x
      let above = input
    else
      let low = x
      let below = input
    end
    let k = k + 1
  end
  if low = centre - spans[pass]
    let missing = 1
  end
  if high = centre + spans[pass]
    let missing = 1
  end
  let trips[pass] = (below + above)/2
  let centres[pass] = (low + high)/2
  let centre = centres[0]
  let pass = pass + 1
end

* half a trim step past each trip point, from the opposite decision
let pass = 0
while pass < 2
  let clear = 0.2 - 0.4*pass
  let x = centres[pass] + step*(1 - 2*pass)
  alterparam clear = $&clear
  alterparam x = $&x
  reset
  tran 100n 6.4u
  let half = v(avdd)[0]/2
  meas tran strobe when v(cmp_clk)=$&half rise=2
  meas tran deadline when v(cmp_clk)=$&half fall=2
  meas tran level find v(cmp) at=6.39u
  let window = deadline - strobe
  if pass = 0
    if level > half
      meas tran decided when v(cmp)=$&half rise=1 from=3.7u
      let times[pass] = decided - strobe
      if decided > deadline
        let correct = 0
      end
    else
      let correct = 0
    end
  else
    if level < half
      meas tran decided when v(cmp)=$&half fall=1 from=3.7u
      let times[pass] = decided - strobe
      if decided > deadline
        let correct = 0
      end
    else
      let correct = 0
    end
  end
  let pass = pass + 1
end

* a trip point outside the span or a latch that did not set leaves the offset unprinted
if missing = 0
  let offset_mv = (trips[0] + trips[1])/2*1000
  let hysteresis_mv = (trips[0] - trips[1])*1000
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
if correct = 1
  let decision_ns = vecmax(times)*1e9
  echo "decision_ns = $&decision_ns"
end
let window_ns = window*1e9
echo "window_ns = $&window_ns"
echo "decides = $&correct"
.endc
.end
