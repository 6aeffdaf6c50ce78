milcor integrator unit-group weights on the integrator cell alone: each group of each bank sampled at two levels and moved up and down while the other bank samples

.param vz=0.3 step=0.4
.param t0=3u ts=1u tt=5u tc={ts+tt}
.option method=gear reltol=1e-5

xint in vzero vout vout alp alpb alz4 alz3 alz2 alz1 alz0 als4 als3 als2 als1 als0 arz4 arz3
+ arz2 arz1 arz0 ars4 ars3 ars2 ars1 ars0 blp blpb blz4 blz3 blz2 blz1 blz0 bls4 bls3 bls2 bls1
+ bls0 brz4 brz3 brz2 brz1 brz0 brs4 brs3 brs2 brs1 brs0 rst az o vbp vdd 0 integrator

* bias as in the bias cell: the wide-finger diode that the ota mirrors, fed from iref through the nmos diode
iref iref 0 1u
xmb1 iref iref vdd vdd sg13_lv_pmos w=19.5u l=10u ng=65
xmb3 vbn_casc iref vdd vdd sg13_lv_pmos w=4.8u l=10u ng=16
xmb19 vbn_casc vbn_casc vbn 0 sg13_lv_nmos w=1.1u l=2u ng=1
xmb4 vbn vbn 0 0 sg13_lv_nmos w=1.1u l=10u ng=1
xmb6 vbp vbp vdd vdd sg13_lv_pmos w=9.6u l=10u ng=2
xmb20 vbp vbn_casc vbp_sink 0 sg13_lv_nmos w=2.2u l=2u ng=2
xmb7 vbp_sink vbn 0 0 sg13_lv_nmos w=2.2u l=10u ng=2

* supply, vzero and the pga output, each through a source impedance. vzero is held stiff, as the
* bias cell's buffer and its 10 pF store hold it, because through 1 kohm the banks dumped on it
* shift it with their level, which the small groups read as weight
vdd vdd 0 {vdd}
vzs vz_src 0 {vz}
rzs vz_src vzero 100
bin in_src 0 v={vz}+{step}*(v(pall)*v(hi_all)+(1-v(pall))*v(hi_one))
rins in_src in 1k

* housekeeping adc on vout
radc vout adc 1k
cadc adc 0 2p

* slot k from t0 + k tc: sample for ts, then transfer for tt while the other bank samples. Bank a
* then b, each a reset, all 16 units, a reset and two held slots, then groups 4 to 0, each moved up
* at vzero and at vzero plus step, then down the same way, so that both moves of a pair start from
* the same vout. The resets keep vout in range, because down moves more than up on a layout, and
* large groups follow them, because the settling after a reset still moves a small group's
* reading. The levels lie at and above vzero, as the pga output does: below it the sampling
* bank's summing-node switches leak into sum through a transfer, 1 % of a unit at ff_hot
vba ba 0 pulse(1 0 {t0+28*tc} 1n 1n {28*tc-1n} {56*tc})
vs s 0 pulse(0 1 {t0} 1n 1n {ts-1n} {tc})
vpall pall 0 pulse(0 1 {t0+tc} 1n 1n {4*tc-1n} {28*tc})
vp4 p4 0 pulse(0 1 {t0+8*tc} 1n 1n {4*tc-1n} {28*tc})
vp3 p3 0 pulse(0 1 {t0+12*tc} 1n 1n {4*tc-1n} {28*tc})
vp2 p2 0 pulse(0 1 {t0+16*tc} 1n 1n {4*tc-1n} {28*tc})
vp1 p1 0 pulse(0 1 {t0+20*tc} 1n 1n {4*tc-1n} {28*tc})
vp0 p0 0 pulse(0 1 {t0+24*tc} 1n 1n {4*tc-1n} {28*tc})
vup_all up_all 0 pulse(0 1 {t0+tc} 1n 1n {2*tc-1n} {4*tc})
vup_one up_one 0 pulse(0 1 {t0+8*tc} 1n 1n {2*tc-1n} {4*tc})
vhi_all hi_all 0 pulse(0 1 {t0+2*tc} 1n 1n {tc-1n} {2*tc})
vhi_one hi_one 0 pulse(0 1 {t0+9*tc} 1n 1n {tc-1n} {2*tc})
vrst0 rst0 0 pwl(0 1 {t0} 1 {t0+1n} 0)
vrst1 rst1 0 pulse(0 1 {t0} 1n 1n {ts-1n} {28*tc})
vrst2 rst2 0 pulse(0 1 {t0+5*tc} 1n 1n {ts-1n} {28*tc})

* blanking at every phase edge, nested so that the zero switches open first and close last
vbz1 bz1 0 pulse(0 1 {t0-8n} 1n 1n 17n {tc})
vbz2 bz2 0 pulse(0 1 {t0+ts-8n} 1n 1n 17n {tc})
vbs1 bs1 0 pulse(0 1 {t0-6n} 1n 1n 13n {tc})
vbs2 bs2 0 pulse(0 1 {t0+ts-6n} 1n 1n 13n {tc})
vbp1 bp1 0 pulse(0 1 {t0-4n} 1n 1n 9n {tc})
vbp2 bp2 0 pulse(0 1 {t0+ts-4n} 1n 1n 9n {tc})

* roles: sampling, transferring up or down, and the selected groups
bopen_z zo 0 v=1-v(bz1)-v(bz2)
bopen_s so 0 v=1-v(bs1)-v(bs2)
bopen_p po 0 v=1-v(bp1)-v(bp2)
breset reset 0 v=min(1, v(rst0)+v(rst1)+v(rst2))
bup up 0 v=v(pall)*v(up_all)+(1-v(pall))*v(up_one)
bsa sa 0 v=v(ba)*v(s)+(1-v(ba))*(1-v(s))
bxa_up xau 0 v=v(ba)*(1-v(s))*v(up)
bxa_dn xad 0 v=v(ba)*(1-v(s))*(1-v(up))
bxb_up xbu 0 v=(1-v(ba))*(1-v(s))*v(up)
bxb_dn xbd 0 v=(1-v(ba))*(1-v(s))*(1-v(up))
bg4 g4 0 v=v(p4)+v(pall)
bg3 g3 0 v=v(p3)+v(pall)
bg2 g2 0 v=v(p2)+v(pall)
bg1 g1 0 v=v(p1)+v(pall)
bg0 g0 0 v=v(p0)+v(pall)

* switch gates, each through 1 kohm
balp alp_s 0 v={vdd}*v(sa)*v(po)
ralp alp_s alp 1k
balpb alpb_s 0 v={vdd}*(1-v(sa)*v(po))
ralpb alpb_s alpb 1k
bblp blp_s 0 v={vdd}*(1-v(sa))*v(po)
rblp blp_s blp 1k
bblpb blpb_s 0 v={vdd}*(1-(1-v(sa))*v(po))
rblpb blpb_s blpb 1k
.subckt plates lz ls rz rs sample down up group open_z open_s
blz lz_s 0 v={vdd}*(1-v(sample))*(1-v(down)*v(group))*v(open_z)
rlz lz_s lz 1k
bls ls_s 0 v={vdd}*v(down)*v(group)*v(open_s)
rls ls_s ls 1k
brz rz_s 0 v={vdd}*(1-v(up)*v(group))*v(open_z)
rrz rz_s rz 1k
brs rs_s 0 v={vdd}*v(up)*v(group)*v(open_s)
rrs rs_s rs 1k
.ends
bsb sb 0 v=1-v(sa)
xa4 alz4 als4 arz4 ars4 sa xad xau g4 zo so plates
xa3 alz3 als3 arz3 ars3 sa xad xau g3 zo so plates
xa2 alz2 als2 arz2 ars2 sa xad xau g2 zo so plates
xa1 alz1 als1 arz1 ars1 sa xad xau g1 zo so plates
xa0 alz0 als0 arz0 ars0 sa xad xau g0 zo so plates
xb4 blz4 bls4 brz4 brs4 sb xbd xbu g4 zo so plates
xb3 blz3 bls3 brz3 brs3 sb xbd xbu g3 zo so plates
xb2 blz2 bls2 brz2 brs2 sb xbd xbu g2 zo so plates
xb1 blz1 bls1 brz1 brs1 sb xbd xbu g1 zo so plates
xb0 blz0 bls0 brz0 brs0 sb xbd xbu g0 zo so plates

* integrator reset with its ota zeroed; the output switch follows the reset alone, unblanked
brst rst_s 0 v={vdd}*v(reset)*v(so)
rrst rst_s rst 1k
baz az_s 0 v={vdd}*v(reset)*v(zo)
raz az_s az 1k
bo o_s 0 v={vdd}*(1-v(reset))
ro o_s o 1k

.csparam t0={t0} ts={ts} tc={tc}
.tran 10n {t0+56*tc}

.control
save v(vout) v(vzero)
run
let reading = v(vout) - v(vzero)
let moved = vector(56)
let k = 0
while k < 56
  let t_sampled = t0 + k*tc + ts - 50e-9
  let t_moved = t0 + (k+1)*tc - 50e-9
  meas tran before find reading at=$&t_sampled
  meas tran after find reading at=$&t_moved
  let moved[k] = after - before
  let k = k + 1
end
let units = vector(6)
let units[0] = 8
let units[1] = 4
let units[2] = 2
let units[3] = 1
let units[4] = 1
let units[5] = 16
let first = vector(12)
let c = 0
while c < 12
  let bank = floor(c/6)
  let g = c - 6*bank
  let first[c] = 28*bank + 8 + 4*g
  if g = 5
    let first[c] = 28*bank + 1
  end
  let c = c + 1
end
let up_charge = vector(12)
let down_charge = vector(12)
let c = 0
while c < 12
  let base = first[c]
  let up_charge[c] = moved[base+1] - moved[base]
  let down_charge[c] = moved[base+3] - moved[base+2]
  let c = c + 1
end
let mean_a = up_charge[5]/16
let mean_b = up_charge[11]/16
let g = 0
while g < 5
  let n = units[g]
  let group = 4 - g
  let a_up = up_charge[g]/n/mean_a
  let a_down = -down_charge[g]/n/mean_a
  let b_up = up_charge[g+6]/n/mean_b
  let b_down = -down_charge[g+6]/n/mean_b
  echo "up_a$&group = $&a_up"
  echo "down_a$&group = $&a_down"
  echo "up_b$&group = $&b_up"
  echo "down_b$&group = $&b_down"
  let g = g + 1
end
let down_a16 = -down_charge[5]/up_charge[5]
let down_b16 = -down_charge[11]/up_charge[11]
echo "down_a16 = $&down_a16"
echo "down_b16 = $&down_b16"
let total = (up_charge[5]+up_charge[11])/16
let dev_m2_pct = ((up_charge[0]+up_charge[6])/8/total - 1)*100
let dev_m4_pct = ((up_charge[1]+up_charge[7])/4/total - 1)*100
let dev_m8_pct = ((up_charge[2]+up_charge[8])/2/total - 1)*100
let dev_m16_pct = ((up_charge[3]+up_charge[9])/total - 1)*100
let devs = vector(4)
let devs[0] = dev_m2_pct
let devs[1] = dev_m4_pct
let devs[2] = dev_m8_pct
let devs[3] = dev_m16_pct
let dev_max_pct = vecmax(abs(devs))
echo "dev_m2_pct = $&dev_m2_pct"
echo "dev_m4_pct = $&dev_m4_pct"
echo "dev_m8_pct = $&dev_m8_pct"
echo "dev_m16_pct = $&dev_m16_pct"
echo "dev_max_pct = $&dev_max_pct"
.endc
.end
