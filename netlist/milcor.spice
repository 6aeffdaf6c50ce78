* milcor: analog core and its controller through d_cosim

* the controller's outputs switch within 0.5 ns of clk_ctrl, well inside the shortest blank
.model milcor_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n)
* one threshold, so that an edge never passes through x: icarus takes 0-x and x-1 as two rising edges
.model milcor_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model milcor_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/milcor_ctrl.vvp"]
.model milcor_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/milcor_seq.vvp"]

.subckt milcor vdd vss sense refr iref vcal clk en msel2 msel1 msel0 bw vout vzero ready

xcore vdd vss sense refr iref vcal en clk vout vzero clk_ctrl cmp a_lp_n a_lz_n4 a_lz_n3 a_lz_n2
+ a_lz_n1 a_lz_n0 a_ls_n4 a_ls_n3 a_ls_n2 a_ls_n1 a_ls_n0 a_rz_n4 a_rz_n3
+ a_rz_n2 a_rz_n1 a_rz_n0 a_rs_n4 a_rs_n3 a_rs_n2 a_rs_n1 a_rs_n0 b_lp_n b_lz_n4
+ b_lz_n3 b_lz_n2 b_lz_n1 b_lz_n0 b_ls_n4 b_ls_n3 b_ls_n2 b_ls_n1 b_ls_n0
+ b_rz_n4 b_rz_n3 b_rz_n2 b_rz_n1 b_rz_n0 b_rs_n4 b_rs_n3 b_rs_n2 b_rs_n1
+ b_rs_n0 pga_rst_n int_rst_n strobe_n trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ half_n exc_on_n refsel_n dis_n bw_n milcor_core

* controller clocked from clkgen, behind the blanking edge
ain [clk_ctrl en msel2 msel1 msel0 bw cmp] [d_clk d_en d_msel2 d_msel1 d_msel0 d_bw d_cmp] milcor_adc
actrl [d_clk d_en d_msel2 d_msel1 d_msel0 d_bw d_cmp] [d_ready ~d_trim5 ~d_trim4 ~d_trim3 ~d_trim2
+ ~d_trim1 ~d_trim0 ~d_half ~d_exc_on ~d_refsel ~d_dis ~d_pga_rst ~d_int_rst ~d_bw_q ~d_strobe
+ ~d_a_lp ~d_a_lz4 ~d_a_lz3 ~d_a_lz2 ~d_a_lz1 ~d_a_lz0 ~d_a_ls4 ~d_a_ls3 ~d_a_ls2 ~d_a_ls1 ~d_a_ls0
+ ~d_a_rz4 ~d_a_rz3 ~d_a_rz2 ~d_a_rz1 ~d_a_rz0 ~d_a_rs4 ~d_a_rs3 ~d_a_rs2 ~d_a_rs1 ~d_a_rs0 ~d_b_lp
+ ~d_b_lz4 ~d_b_lz3 ~d_b_lz2 ~d_b_lz1 ~d_b_lz0 ~d_b_ls4 ~d_b_ls3 ~d_b_ls2 ~d_b_ls1 ~d_b_ls0 ~d_b_rz4
+ ~d_b_rz3 ~d_b_rz2 ~d_b_rz1 ~d_b_rz0 ~d_b_rs4 ~d_b_rs3 ~d_b_rs2 ~d_b_rs1 ~d_b_rs0] milcor_ctrl

* outputs to clkgen are active low, inverted at the controller's port
aready [d_ready] [ready] milcor_dac
aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_exc_on d_refsel d_dis d_pga_rst
+ d_int_rst d_bw_q d_strobe d_a_lp d_a_lz4 d_a_lz3 d_a_lz2 d_a_lz1 d_a_lz0 d_a_ls4 d_a_ls3 d_a_ls2
+ d_a_ls1 d_a_ls0 d_a_rz4 d_a_rz3 d_a_rz2 d_a_rz1 d_a_rz0 d_a_rs4 d_a_rs3 d_a_rs2 d_a_rs1 d_a_rs0
+ d_b_lp d_b_lz4 d_b_lz3 d_b_lz2 d_b_lz1 d_b_lz0 d_b_ls4 d_b_ls3 d_b_ls2 d_b_ls1 d_b_ls0 d_b_rz4
+ d_b_rz3 d_b_rz2 d_b_rz1 d_b_rz0 d_b_rs4 d_b_rs3 d_b_rs2 d_b_rs1 d_b_rs0] [trim_n5 trim_n4
+ trim_n3 trim_n2 trim_n1 trim_n0 half_n exc_on_n refsel_n dis_n pga_rst_n int_rst_n bw_n
+ strobe_n a_lp_n a_lz_n4 a_lz_n3 a_lz_n2 a_lz_n1 a_lz_n0 a_ls_n4 a_ls_n3 a_ls_n2
+ a_ls_n1 a_ls_n0 a_rz_n4 a_rz_n3 a_rz_n2 a_rz_n1 a_rz_n0 a_rs_n4 a_rs_n3
+ a_rs_n2 a_rs_n1 a_rs_n0 b_lp_n b_lz_n4 b_lz_n3 b_lz_n2 b_lz_n1 b_lz_n0 b_ls_n4
+ b_ls_n3 b_ls_n2 b_ls_n1 b_ls_n0 b_rz_n4 b_rz_n3 b_rz_n2 b_rz_n1 b_rz_n0
+ b_rs_n4 b_rs_n3 b_rs_n2 b_rs_n1 b_rs_n0] milcor_dac

.ends milcor

.subckt milcor_fixed vdd vss sense refr iref vcal clk en msel2 msel1 msel0 bw trim5 trim4
+ trim3 trim2 trim1 trim0 half vout vzero ready

xcore vdd vss sense refr iref vcal en clk vout vzero clk_ctrl cmp a_lp_n a_lz_n4 a_lz_n3 a_lz_n2
+ a_lz_n1 a_lz_n0 a_ls_n4 a_ls_n3 a_ls_n2 a_ls_n1 a_ls_n0 a_rz_n4 a_rz_n3
+ a_rz_n2 a_rz_n1 a_rz_n0 a_rs_n4 a_rs_n3 a_rs_n2 a_rs_n1 a_rs_n0 b_lp_n b_lz_n4
+ b_lz_n3 b_lz_n2 b_lz_n1 b_lz_n0 b_ls_n4 b_ls_n3 b_ls_n2 b_ls_n1 b_ls_n0
+ b_rz_n4 b_rz_n3 b_rz_n2 b_rz_n1 b_rz_n0 b_rs_n4 b_rs_n3 b_rs_n2 b_rs_n1
+ b_rs_n0 pga_rst_n int_rst_n strobe_n trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ half_n exc_on_n refsel_n dis_n bw_n milcor_core

* controller clocked from clkgen, behind the blanking edge
ain [clk_ctrl en msel2 msel1 msel0 bw cmp] [d_clk d_en d_msel2 d_msel1 d_msel0 d_bw d_cmp] milcor_adc
actrl [d_clk d_en d_msel2 d_msel1 d_msel0 d_bw d_cmp d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_half d_cal d_trim_ok] [d_ready ~d_exc_on ~d_refsel ~d_dis ~d_pga_rst ~d_int_rst ~d_bw_q
+ ~d_strobe ~d_a_lp ~d_a_lz4 ~d_a_lz3 ~d_a_lz2 ~d_a_lz1 ~d_a_lz0 ~d_a_ls4 ~d_a_ls3 ~d_a_ls2 ~d_a_ls1
+ ~d_a_ls0 ~d_a_rz4 ~d_a_rz3 ~d_a_rz2 ~d_a_rz1 ~d_a_rz0 ~d_a_rs4 ~d_a_rs3 ~d_a_rs2 ~d_a_rs1 ~d_a_rs0
+ ~d_b_lp ~d_b_lz4 ~d_b_lz3 ~d_b_lz2 ~d_b_lz1 ~d_b_lz0 ~d_b_ls4 ~d_b_ls3 ~d_b_ls2 ~d_b_ls1 ~d_b_ls0
+ ~d_b_rz4 ~d_b_rz3 ~d_b_rz2 ~d_b_rz1 ~d_b_rz0 ~d_b_rs4 ~d_b_rs3 ~d_b_rs2 ~d_b_rs1 ~d_b_rs0]
+ milcor_seq

* outputs to clkgen are active low, inverted at the controller's port
aready [d_ready] [ready] milcor_dac
aout [d_exc_on d_refsel d_dis d_pga_rst d_int_rst d_bw_q d_strobe d_a_lp d_a_lz4 d_a_lz3 d_a_lz2
+ d_a_lz1 d_a_lz0 d_a_ls4 d_a_ls3 d_a_ls2 d_a_ls1 d_a_ls0 d_a_rz4 d_a_rz3 d_a_rz2 d_a_rz1 d_a_rz0
+ d_a_rs4 d_a_rs3 d_a_rs2 d_a_rs1 d_a_rs0 d_b_lp d_b_lz4 d_b_lz3 d_b_lz2 d_b_lz1 d_b_lz0 d_b_ls4
+ d_b_ls3 d_b_ls2 d_b_ls1 d_b_ls0 d_b_rz4 d_b_rz3 d_b_rz2 d_b_rz1 d_b_rz0 d_b_rs4 d_b_rs3 d_b_rs2
+ d_b_rs1 d_b_rs0] [exc_on_n refsel_n dis_n pga_rst_n int_rst_n bw_n strobe_n a_lp_n a_lz_n4
+ a_lz_n3 a_lz_n2 a_lz_n1 a_lz_n0 a_ls_n4 a_ls_n3 a_ls_n2 a_ls_n1 a_ls_n0
+ a_rz_n4 a_rz_n3 a_rz_n2 a_rz_n1 a_rz_n0 a_rs_n4 a_rs_n3 a_rs_n2 a_rs_n1
+ a_rs_n0 b_lp_n b_lz_n4 b_lz_n3 b_lz_n2 b_lz_n1 b_lz_n0 b_ls_n4 b_ls_n3 b_ls_n2
+ b_ls_n1 b_ls_n0 b_rz_n4 b_rz_n3 b_rz_n2 b_rz_n1 b_rz_n0 b_rs_n4 b_rs_n3
+ b_rs_n2 b_rs_n1 b_rs_n0] milcor_dac

* fixed code from the pins, calibration off and passed
acode [trim5 trim4 trim3 trim2 trim1 trim0 half] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half] milcor_adc
acodeo [~d_trim5 ~d_trim4 ~d_trim3 ~d_trim2 ~d_trim1 ~d_trim0 ~d_half]
+ [trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 half_n] milcor_dac
acal [vss vdd] [d_cal d_trim_ok] milcor_adc

.ends milcor_fixed
