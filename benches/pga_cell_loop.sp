milcor pga loop gain on the pga cell alone, opened between the ota output and its feedback capacitor, into a sampling bank

.param bw=1

xpga sense refr ms mr rst lo bwlo vcm pout pfb vbp vbpc vbn vbnc vdd 0 pga
vt pout pfb dc 0 ac 1

* bias as in the bias cell: 1 ua into the iref diode, mirrored into the nmos gate diodes and
* back up into the wide-finger tail diode
iref iref 0 1u
xmb1 iref iref vdd vdd sg13_lv_pmos w=19.5u l=10u ng=65
xmn vbn_casc iref vdd vdd sg13_lv_pmos w=4.8u l=10u ng=16
xmnc vbn_casc vbn_casc vbn 0 sg13_lv_nmos w=1.1u l=2u ng=1
xmnd vbn vbn 0 0 sg13_lv_nmos w=1.1u l=10u ng=1
xmc vbnc iref vdd vdd sg13_lv_pmos w=4.8u l=10u ng=16
xmcd vbnc vbnc 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
xmpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmpcd vbpc vbn 0 0 sg13_lv_nmos w=1.1u l=10u ng=1
xmbp vbp vbp vdd vdd sg13_lv_pmos w=9.6u l=10u ng=2
xmbc vbp vbn_casc vbp_sink 0 sg13_lv_nmos w=2.2u l=2u ng=2
xmbs vbp_sink vbn 0 0 sg13_lv_nmos w=2.2u l=10u ng=2
vcm_src vcm_s 0 0.25
rcm vcm_s vcm 10k

* next stage: bank a sampling through its transmission gates (units grouped 8, 4, 2, 1, 1), right plates on vzero
vzero vzero 0 0.25
xna4 pout hi al4 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa4 al4 lo pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xza4 al4 lo vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xra4 ar4 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xca4_0 al4 ar4 cap_cmim w=8.2u l=8.2u
xca4_1 al4 ar4 cap_cmim w=8.2u l=8.2u
xca4_2 al4 ar4 cap_cmim w=8.2u l=8.2u
xca4_3 al4 ar4 cap_cmim w=8.2u l=8.2u
xca4_4 al4 ar4 cap_cmim w=8.2u l=8.2u
xca4_5 al4 ar4 cap_cmim w=8.2u l=8.2u
xca4_6 al4 ar4 cap_cmim w=8.2u l=8.2u
xca4_7 al4 ar4 cap_cmim w=8.2u l=8.2u
xna3 pout hi al3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa3 al3 lo pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xza3 al3 lo vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xra3 ar3 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xca3_0 al3 ar3 cap_cmim w=8.2u l=8.2u
xca3_1 al3 ar3 cap_cmim w=8.2u l=8.2u
xca3_2 al3 ar3 cap_cmim w=8.2u l=8.2u
xca3_3 al3 ar3 cap_cmim w=8.2u l=8.2u
xna2 pout hi al2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa2 al2 lo pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xza2 al2 lo vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xra2 ar2 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xca2_0 al2 ar2 cap_cmim w=8.2u l=8.2u
xca2_1 al2 ar2 cap_cmim w=8.2u l=8.2u
xna1 pout hi al1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa1 al1 lo pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xza1 al1 lo vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xra1 ar1 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xca1_0 al1 ar1 cap_cmim w=8.2u l=8.2u
xna0 pout hi al0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa0 al0 lo pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xza0 al0 lo vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xra0 ar0 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xca0_0 al0 ar0 cap_cmim w=8.2u l=8.2u

* bank b dumping: its transmission gates off at the pga output
xnb4 pout lo bl4 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb4 bl4 hi pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnb3 pout lo bl3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb3 bl3 hi pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnb2 pout lo bl2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb2 bl2 hi pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnb1 pout lo bl1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb1 bl1 hi pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnb0 pout lo bl0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb0 bl0 hi pout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xzb4 bl4 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xzb3 bl3 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xzb2 bl2 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xzb1 bl1 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xzb0 bl0 hi vzero 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

vdd vdd 0 {vdd}
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vms ms_src 0 {vdd}
rms ms_src ms 1k
vmr mr_src 0 0
rmr mr_src mr 1k
vrst rst_src 0 0
rrst rst_src rst 1k
* inp held at vcm as after reset, and the output at mid-scale, 250 mV above vcm, by a level shift in
* the dc loop. Both paths are 1 gohm, so that the pair's gate current moves both inputs alike, and lie
* far above the feedback capacitor's impedance near crossover.
rinp vcm xpga.inp 1g
bdc dcfb 0 v=v(pout)-0.25
rdc dcfb xpga.inn 1g
vbw bw_src 0 {(1-bw)*vdd}
rbw bw_src bwlo 1k

* sensor and board wiring on the selected pin
rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b 0 10k
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

.control
op
let out_mv = (v(pout)-v(vcm))*1000
echo "out_above_vcm_mv = $&out_mv"
ac dec 20 10 100meg
let loop = -v(pout)/v(pfb)
let mag = abs(loop)
let phase = cph(loop)*180/pi
wrdata pga_loop_gain.txt mag phase
meas ac fu when mag=1 fall=1
meas ac ph_fu find phase at=fu
meas ac mid_gain find mag at=20k
let pm_deg = 180 + ph_fu
let fu_khz = fu/1000
let omega_t = 2*pi*fu*5u
let mid_gain_db = 20*log10(mid_gain)
echo "pm_deg = $&pm_deg"
echo "fu_khz = $&fu_khz"
echo "omega_t = $&omega_t"
echo "mid_gain_db = $&mid_gain_db"
.endc
.end
