milcor excitation trim: current into the sense pin at every code

.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 h=0

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xexc t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 th thb ssb srb sdb dis sense refr iref vbpc vdd 0 exc

vdd vdd 0 {vdd}
iref iref 0 1u
ven en_src 0 {vdd}
ren en_src en 1k

* pin held at mid-scale, the reference pin idle
vsense sense 0 31.25m
rrefr refr 0 20k

* static controls through 1 kohm
vt5 t5s 0 {c5*vdd}
rt5 t5s t5 1k
vt4 t4s 0 {c4*vdd}
rt4 t4s t4 1k
vt3 t3s 0 {c3*vdd}
rt3 t3s t3 1k
vt2 t2s 0 {c2*vdd}
rt2 t2s t2 1k
vt1 t1s 0 {c1*vdd}
rt1 t1s t1 1k
vt0 t0s 0 {c0*vdd}
rt0 t0s t0 1k
vtb5 tb5s 0 {(1-c5)*vdd}
rtb5 tb5s tb5 1k
vtb4 tb4s 0 {(1-c4)*vdd}
rtb4 tb4s tb4 1k
vtb3 tb3s 0 {(1-c3)*vdd}
rtb3 tb3s tb3 1k
vtb2 tb2s 0 {(1-c2)*vdd}
rtb2 tb2s tb2 1k
vtb1 tb1s 0 {(1-c1)*vdd}
rtb1 tb1s tb1 1k
vtb0 tb0s 0 {(1-c0)*vdd}
rtb0 tb0s tb0 1k
vh ths 0 {h*vdd}
rh ths th 1k
vhb thbs 0 {(1-h)*vdd}
rhb thbs thb 1k
vssb ssbs 0 0
rssb ssbs ssb 1k
vsrb srbs 0 {vdd}
rsrb srbs srb 1k
vsdb sdbs 0 {vdd}
rsdb sdbs sdb 1k
vdis diss 0 0
rdis diss dis 1k

.control
let cur = vector(64)
let k = 0
while k < 64
  let b5 = floor(k/32)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam c5 = $&b5
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  op
  let cur[k] = i(vsense)
  let k = k + 1
end
alterparam h = 1
reset
op
let nominal = 3.125e-6
let half_pct = (i(vsense) - cur[63])/nominal*100
let step_max = 0
let step_min = 1
let j = 0
while j < 63
  let s = (cur[j+1] - cur[j])/nominal
  if s > step_max
    let step_max = s
  end
  if s < step_min
    let step_min = s
  end
  let j = j + 1
end
let code0_pct = (cur[0]/nominal - 1)*100
let code63_pct = (cur[63]/nominal - 1)*100
let mid_pct = ((cur[31] + cur[32])/2/nominal - 1)*100
let step_max_pct = step_max*100
let step_min_pct = step_min*100
echo "code0_pct = $&code0_pct"
echo "code63_pct = $&code63_pct"
echo "mid_pct = $&mid_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "half_pct = $&half_pct"
.endc
.end
