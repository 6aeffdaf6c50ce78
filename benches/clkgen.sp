milcor clock generator: blanking order, bank and transfer overlap, and delay at every edge of a four-cycle bank sequence

xdut clk a_lp_n a_lz_n a_lz_n a_lz_n a_lz_n a_lz_n a_ls_n a_ls_n a_ls_n a_ls_n a_ls_n a_rz_n
+ a_rz_n a_rz_n a_rz_n a_rz_n a_rs_n a_rs_n a_rs_n a_rs_n a_rs_n b_lp_n b_lz_n b_lz_n b_lz_n
+ b_lz_n b_lz_n b_ls_n b_ls_n b_ls_n b_ls_n b_ls_n b_rz_n b_rz_n b_rz_n b_rz_n b_rz_n b_rs_n
+ b_rs_n b_rs_n b_rs_n b_rs_n pga_rst_n int_rst_n strobe_n trim_n5 trim_n4 trim_n3 trim_n2 trim_n1
+ trim_n0 half_n exc_on_n refsel_n dis_n bw_n clk_ctrl a_lp a_lp_b a_lz4 a_lz3 a_lz2 a_lz1 a_lz0
+ a_ls4 a_ls3 a_ls2 a_ls1 a_ls0 a_rz4 a_rz3 a_rz2 a_rz1 a_rz0 a_rs4 a_rs3 a_rs2 a_rs1 a_rs0 b_lp
+ b_lp_b b_lz4 b_lz3 b_lz2 b_lz1 b_lz0 b_ls4 b_ls3 b_ls2 b_ls1 b_ls0 b_rz4 b_rz3 b_rz2 b_rz1 b_rz0
+ b_rs4 b_rs3 b_rs2 b_rs1 b_rs0 pga_rst int_rst int_az int_o cmp_clk trim5 trim4 trim3 trim2 trim1
+ trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 half half_b exc_sense_b exc_refr_b
+ exc_dump_b mux_sense mux_refr dis bw_lo avdd 0 clkgen

* controller stand-in: a johnson counter on clk_ctrl walks the banks through a sample,
* down and up sequence at m = 1 (bank a samples in s0 and s2, transfers down in s1 and up in s3)
xq1 q1 q1_b clk_ctrl q2_b rst_b avdd 0 sg13g2_dfrbp_1
xq2 q2 q2_b clk_ctrl q1 rst_b avdd 0 sg13g2_dfrbp_1
xa a q1 q2 avdd 0 sg13g2_xor2_1
xab a_b a avdd 0 sg13g2_inv_1
xup_b up_b q2 avdd 0 sg13g2_inv_1
xalp a_lp_n a avdd 0 sg13g2_buf_1
xalz a_lz_n a q2 avdd 0 sg13g2_nand2_1
xals a_ls_n a up_b avdd 0 sg13g2_nand2_1
xarz a_rz_n a q2 avdd 0 sg13g2_and2_1
xars a_rs_n a q2 avdd 0 sg13g2_nand2_1
xblp b_lp_n a_b avdd 0 sg13g2_buf_1
xblz b_lz_n a_b q2 avdd 0 sg13g2_nand2_1
xbls b_ls_n a_b up_b avdd 0 sg13g2_nand2_1
xbrz b_rz_n a_b q2 avdd 0 sg13g2_and2_1
xbrs b_rs_n a_b q2 avdd 0 sg13g2_nand2_1

* switch gates of the integrator on the bank drivers, and the output switch
xman0 plate a_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xman1 plate a_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xman2 plate a_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xman3 plate a_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xman4 plate a_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xmap0 plate a_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmap1 plate a_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmap2 plate a_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmap3 plate a_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmap4 plate a_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmalz4 plate a_lz4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmalz3 plate a_lz3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmalz2 plate a_lz2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmalz1 plate a_lz1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmalz0 plate a_lz0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmals4 plate a_ls4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmals3 plate a_ls3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmals2 plate a_ls2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmals1 plate a_ls1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmals0 plate a_ls0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmarz4 plate a_rz4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmarz3 plate a_rz3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmarz2 plate a_rz2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmarz1 plate a_rz1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmarz0 plate a_rz0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmars4 plate a_rs4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmars3 plate a_rs3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmars2 plate a_rs2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmars1 plate a_rs1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmars0 plate a_rs0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbn0 plate b_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xmbn1 plate b_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xmbn2 plate b_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xmbn3 plate b_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xmbn4 plate b_lp plate 0 sg13_lv_nmos w=0.3u l=0.13u
xmbp0 plate b_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmbp1 plate b_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmbp2 plate b_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmbp3 plate b_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmbp4 plate b_lp_b plate avdd sg13_lv_pmos w=0.6u l=0.13u
xmblz4 plate b_lz4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmblz3 plate b_lz3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmblz2 plate b_lz2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmblz1 plate b_lz1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmblz0 plate b_lz0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbls4 plate b_ls4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbls3 plate b_ls3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbls2 plate b_ls2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbls1 plate b_ls1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbls0 plate b_ls0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrz4 plate b_rz4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrz3 plate b_rz3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrz2 plate b_rz2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrz1 plate b_rz1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrz0 plate b_rz0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrs4 plate b_rs4 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrs3 plate b_rs3 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrs2 plate b_rs2 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrs1 plate b_rs1 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmbrs0 plate b_rs0 plate 0 sg13_lv_nmos w=0.15u l=0.13u
xmon plate int_o plate 0 sg13_lv_nmos w=0.5u l=0.13u
xion int_o_b int_o avdd 0 sg13g2_inv_1
xmop plate int_o_b plate avdd sg13_lv_pmos w=1u l=0.13u
vplate plate 0 0.25

* wire loads of the core; the static outputs carry their wire alone
cwclk clk 0 10f
cwclk_ctrl clk_ctrl 0 10f
cwcmp_clk cmp_clk 0 30f
cwa_lp_n a_lp_n 0 10f
cwa_lz_n a_lz_n 0 50f
cwa_ls_n a_ls_n 0 50f
cwa_rz_n a_rz_n 0 50f
cwa_rs_n a_rs_n 0 50f
cwb_lp_n b_lp_n 0 10f
cwb_lz_n b_lz_n 0 50f
cwb_ls_n b_ls_n 0 50f
cwb_rz_n b_rz_n 0 50f
cwb_rs_n b_rs_n 0 50f
cwpga_rst_n pga_rst_n 0 10f
cwint_rst_n int_rst_n 0 10f
cwstrobe_n strobe_n 0 10f
cwtrim_n5 trim_n5 0 10f
cwtrim_n4 trim_n4 0 10f
cwtrim_n3 trim_n3 0 10f
cwtrim_n2 trim_n2 0 10f
cwtrim_n1 trim_n1 0 10f
cwtrim_n0 trim_n0 0 10f
cwhalf_n half_n 0 10f
cwexc_on_n exc_on_n 0 10f
cwrefsel_n refsel_n 0 10f
cwdis_n dis_n 0 10f
cwbw_n bw_n 0 10f
cwa_lp a_lp 0 5f
cwa_lp_b a_lp_b 0 5f
cwa_lz4 a_lz4 0 5f
cwa_lz3 a_lz3 0 5f
cwa_lz2 a_lz2 0 5f
cwa_lz1 a_lz1 0 5f
cwa_lz0 a_lz0 0 5f
cwa_ls4 a_ls4 0 5f
cwa_ls3 a_ls3 0 5f
cwa_ls2 a_ls2 0 5f
cwa_ls1 a_ls1 0 5f
cwa_ls0 a_ls0 0 5f
cwa_rz4 a_rz4 0 5f
cwa_rz3 a_rz3 0 5f
cwa_rz2 a_rz2 0 5f
cwa_rz1 a_rz1 0 5f
cwa_rz0 a_rz0 0 5f
cwa_rs4 a_rs4 0 5f
cwa_rs3 a_rs3 0 5f
cwa_rs2 a_rs2 0 5f
cwa_rs1 a_rs1 0 5f
cwa_rs0 a_rs0 0 5f
cwb_lp b_lp 0 5f
cwb_lp_b b_lp_b 0 5f
cwb_lz4 b_lz4 0 5f
cwb_lz3 b_lz3 0 5f
cwb_lz2 b_lz2 0 5f
cwb_lz1 b_lz1 0 5f
cwb_lz0 b_lz0 0 5f
cwb_ls4 b_ls4 0 5f
cwb_ls3 b_ls3 0 5f
cwb_ls2 b_ls2 0 5f
cwb_ls1 b_ls1 0 5f
cwb_ls0 b_ls0 0 5f
cwb_rz4 b_rz4 0 5f
cwb_rz3 b_rz3 0 5f
cwb_rz2 b_rz2 0 5f
cwb_rz1 b_rz1 0 5f
cwb_rz0 b_rz0 0 5f
cwb_rs4 b_rs4 0 5f
cwb_rs3 b_rs3 0 5f
cwb_rs2 b_rs2 0 5f
cwb_rs1 b_rs1 0 5f
cwb_rs0 b_rs0 0 5f
cwpga_rst pga_rst 0 5f
cwint_rst int_rst 0 5f
cwint_az int_az 0 5f
cwint_o int_o 0 5f
cwtrim5 trim5 0 5f
cwtrim4 trim4 0 5f
cwtrim3 trim3 0 5f
cwtrim2 trim2 0 5f
cwtrim1 trim1 0 5f
cwtrim0 trim0 0 5f
cwtrim_b5 trim_b5 0 5f
cwtrim_b4 trim_b4 0 5f
cwtrim_b3 trim_b3 0 5f
cwtrim_b2 trim_b2 0 5f
cwtrim_b1 trim_b1 0 5f
cwtrim_b0 trim_b0 0 5f
cwhalf half 0 5f
cwhalf_b half_b 0 5f
cwexc_sense_b exc_sense_b 0 5f
cwexc_refr_b exc_refr_b 0 5f
cwexc_dump_b exc_dump_b 0 5f
cwmux_sense mux_sense 0 5f
cwmux_refr mux_refr 0 5f
cwdis dis 0 5f
cwbw_lo bw_lo 0 5f

* the supply node is avdd, because ngspice turns a node named like the vdd parameter into that
* parameter when it stands far along a long instance line
vdd avdd 0 {vdd}

* static inputs inactive through 1 kohm
vhi hi 0 {vdd}
rpga_rst_n hi pga_rst_n 1k
rint_rst_n hi int_rst_n 1k
rstrobe_n hi strobe_n 1k
rtrim_n5 hi trim_n5 1k
rtrim_n4 hi trim_n4 1k
rtrim_n3 hi trim_n3 1k
rtrim_n2 hi trim_n2 1k
rtrim_n1 hi trim_n1 1k
rtrim_n0 hi trim_n0 1k
rhalf_n hi half_n 1k
rexc_on_n hi exc_on_n 1k
rrefsel_n hi refsel_n 1k
rdis_n hi dis_n 1k
rbw_n hi bw_n 1k

* 200 khz clock through 1 kohm with 1 ns edges, rising at 2.5 us and every 5 us after
vclk clk_src 0 pulse(0 {vdd} 2.5u 1n 1n 2.5u 5u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_src rst_b 1k

.option method=gear reltol=1e-4

.control
save all
tran 50n 20.1u

let supply = v(avdd)[0]
let low = 0.2*supply
let half = 0.5*supply
let high = 0.8*supply
let open_gap = 1
let close_gap = 1
let bank_gap = 1
let transfer_gap = 1
let ctrl_margin = 1
let open_delay = 0
let close_delay = 0

foreach edge 1 2 3 4
  if $edge = 1
    set zero_off = ( a_rz0 b_rz0 )
    set sum_off = b_ls0
    set off = a
    set on = b
    set sum_on = a_ls0
    set zero_on = ( a_rz0 b_rz0 )
    set inputs = ( a_lp_n a_ls_n b_ls_n b_lp_n )
  end
  if $edge = 2
    set zero_off = ( a_rz0 b_rz0 )
    set sum_off = a_ls0
    set off = b
    set on = a
    set sum_on = b_rs0
    set zero_on = ( a_rz0 b_lz0 )
    set inputs = ( a_ls_n a_lp_n b_lp_n b_rz_n b_lz_n b_rs_n )
  end
  if $edge = 3
    set zero_off = ( a_rz0 b_lz0 )
    set sum_off = b_rs0
    set off = a
    set on = b
    set sum_on = a_rs0
    set zero_on = ( a_lz0 b_rz0 )
    set inputs = ( a_lp_n a_rz_n a_lz_n a_rs_n b_lz_n b_rs_n b_rz_n b_lp_n )
  end
  if $edge = 4
    set zero_off = ( a_lz0 b_rz0 )
    set sum_off = a_rs0
    set off = b
    set on = a
    set sum_on = b_ls0
    set zero_on = ( a_rz0 b_rz0 )
    set inputs = ( a_lz_n a_rs_n a_rz_n a_lp_n b_lp_n b_ls_n )
  end
  let start = 2.49e-6 + ($edge - 1)*5e-6
  let stop = start + 0.5e-6
  meas tran clock when v(clk)=$&half rise=1 from=$&start to=$&stop

  * opening: a switch counts as open below 20 % of vdd, and as opening below 80 %
  let zero_open = 0
  let first_open = 1
  foreach signal $zero_off
    meas tran done when v($signal)=$&low fall=1 from=$&start to=$&stop
    meas tran mid when v($signal)=$&half fall=1 from=$&start to=$&stop
    let zero_open = max(zero_open, done)
    let first_open = min(first_open, mid)
  end
  meas tran sum_begin when v($sum_off)=$&high fall=1 from=$&start to=$&stop
  meas tran sum_open when v($sum_off)=$&low fall=1 from=$&start to=$&stop
  meas tran gate_begin when v({$off}_lp)=$&high fall=1 from=$&start to=$&stop
  meas tran gate_open when v({$off}_lp)=$&low fall=1 from=$&start to=$&stop
  meas tran gate_b_begin when v({$off}_lp_b)=$&low rise=1 from=$&start to=$&stop
  meas tran gate_b_open when v({$off}_lp_b)=$&high rise=1 from=$&start to=$&stop
  let open_gap = min(open_gap, sum_begin - zero_open)
  let open_gap = min(open_gap, min(gate_begin, gate_b_begin) - sum_open)

  * closing in the reverse order
  meas tran gate_close_begin when v({$on}_lp)=$&low rise=1 from=$&start to=$&stop
  meas tran gate_closed when v({$on}_lp)=$&high rise=1 from=$&start to=$&stop
  meas tran gate_b_close_begin when v({$on}_lp_b)=$&high fall=1 from=$&start to=$&stop
  meas tran gate_b_closed when v({$on}_lp_b)=$&low fall=1 from=$&start to=$&stop
  meas tran sum_close_begin when v($sum_on)=$&low rise=1 from=$&start to=$&stop
  meas tran sum_closed when v($sum_on)=$&high rise=1 from=$&start to=$&stop
  let zero_close_begin = 1
  let last_close = 0
  foreach signal $zero_on
    meas tran begin when v($signal)=$&low rise=1 from=$&start to=$&stop
    meas tran mid when v($signal)=$&half rise=1 from=$&start to=$&stop
    let zero_close_begin = min(zero_close_begin, begin)
    let last_close = max(last_close, mid)
  end
  let close_gap = min(close_gap, sum_close_begin - max(gate_closed, gate_b_closed))
  let close_gap = min(close_gap, zero_close_begin - sum_closed)

  * the two banks' sampling gates, and the outgoing and incoming transfers on the summing node
  let bank_gap = min(bank_gap, min(gate_close_begin, gate_b_close_begin) - max(gate_open, gate_b_open))
  let transfer_gap = min(transfer_gap, sum_close_begin - sum_open)

  * every phase input must change inside the shortest blank
  meas tran blank_begin when v(xdut.blank3)=$&half rise=1 from=$&start to=$&stop
  meas tran blank_end when v(xdut.blank3)=$&half fall=1 from=$&start to=$&stop
  foreach signal $inputs
    meas tran first when v($signal)=$&half cross=1 from=$&start to=$&stop
    meas tran last when v($signal)=$&half cross=last from=$&start to=$&stop
    let ctrl_margin = min(ctrl_margin, first - blank_begin)
    let ctrl_margin = min(ctrl_margin, blank_end - last)
  end

  let open_delay = max(open_delay, first_open - clock)
  let close_delay = max(close_delay, last_close - clock)
end

let open_gap_ns = open_gap*1e9
let close_gap_ns = close_gap*1e9
let bank_gap_ns = bank_gap*1e9
let transfer_gap_ns = transfer_gap*1e9
let ctrl_margin_ns = ctrl_margin*1e9
let open_delay_ns = open_delay*1e9
let delay_ns = close_delay*1e9
echo "open_gap_ns = $&open_gap_ns"
echo "close_gap_ns = $&close_gap_ns"
echo "bank_gap_ns = $&bank_gap_ns"
echo "transfer_gap_ns = $&transfer_gap_ns"
echo "ctrl_margin_ns = $&ctrl_margin_ns"
echo "open_delay_ns = $&open_delay_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
