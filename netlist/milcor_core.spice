* milcor analog core: bias, excitation, pga, integrator, comparator and clock generator
* supplies are avdd and avss here: ngspice turns a node named like the vdd parameter into
* that parameter when it stands far along a long instance line

.subckt milcor_core avdd avss sense refr iref vcal en clk vout vzero clk_ctrl cmp a_lp_n a_lz_n[4]
+ a_lz_n[3] a_lz_n[2] a_lz_n[1] a_lz_n[0] a_ls_n[4] a_ls_n[3] a_ls_n[2] a_ls_n[1] a_ls_n[0]
+ a_rz_n[4] a_rz_n[3] a_rz_n[2] a_rz_n[1] a_rz_n[0] a_rs_n[4] a_rs_n[3] a_rs_n[2] a_rs_n[1]
+ a_rs_n[0] b_lp_n b_lz_n[4] b_lz_n[3] b_lz_n[2] b_lz_n[1] b_lz_n[0] b_ls_n[4] b_ls_n[3] b_ls_n[2]
+ b_ls_n[1] b_ls_n[0] b_rz_n[4] b_rz_n[3] b_rz_n[2] b_rz_n[1] b_rz_n[0] b_rs_n[4] b_rs_n[3]
+ b_rs_n[2] b_rs_n[1] b_rs_n[0] pga_rst_n int_rst_n strobe_n trim_n[5] trim_n[4] trim_n[3]
+ trim_n[2] trim_n[1] trim_n[0] half_n exc_on_n refsel_n dis_n bw_n

xbias iref en vbpc vbn vbnc vcm vzero vbp avdd avss bias
xexc trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[5] trim_b[4] trim_b[3] trim_b[2]
+ trim_b[1] trim_b[0] half half_b exc_sense_b exc_refr_b exc_dump_b dis sense refr iref vbpc avdd
+ avss exc
* the pga samples vzero as its reference in reset, so that its on-window level sits on vzero and the
* left plates' parasitic carries no buffer offset into the down transfers
xpga sense refr mux_sense mux_refr pga_rst pga_rst bw_lo vzero pout pout vbp vbpc vbn vbnc avdd avss pga
xint pout vzero vout vout a_lp a_lp_b a_lz[4] a_lz[3] a_lz[2] a_lz[1] a_lz[0] a_ls[4] a_ls[3]
+ a_ls[2] a_ls[1] a_ls[0] a_rz[4] a_rz[3]
+ a_rz[2] a_rz[1] a_rz[0] a_rs[4] a_rs[3] a_rs[2] a_rs[1] a_rs[0]
+ b_lp b_lp_b b_lz[4] b_lz[3] b_lz[2] b_lz[1] b_lz[0] b_ls[4] b_ls[3] b_ls[2]
+ b_ls[1] b_ls[0] b_rz[4] b_rz[3] b_rz[2] b_rz[1]
+ b_rz[0] b_rs[4] b_rs[3] b_rs[2] b_rs[1] b_rs[0]
+ int_rst int_az int_o vbp avdd avss integrator
xcmp vout vcal cmp_clk cmp avdd avss comparator
xclk clk a_lp_n a_lz_n[4] a_lz_n[3] a_lz_n[2] a_lz_n[1] a_lz_n[0] a_ls_n[4] a_ls_n[3] a_ls_n[2]
+ a_ls_n[1] a_ls_n[0] a_rz_n[4] a_rz_n[3] a_rz_n[2] a_rz_n[1] a_rz_n[0] a_rs_n[4] a_rs_n[3]
+ a_rs_n[2] a_rs_n[1] a_rs_n[0] b_lp_n b_lz_n[4] b_lz_n[3] b_lz_n[2] b_lz_n[1] b_lz_n[0] b_ls_n[4]
+ b_ls_n[3] b_ls_n[2] b_ls_n[1] b_ls_n[0] b_rz_n[4] b_rz_n[3] b_rz_n[2] b_rz_n[1] b_rz_n[0] b_rs_n[4]
+ b_rs_n[3] b_rs_n[2] b_rs_n[1] b_rs_n[0] pga_rst_n int_rst_n strobe_n trim_n[5] trim_n[4] trim_n[3]
+ trim_n[2] trim_n[1] trim_n[0] half_n exc_on_n refsel_n dis_n bw_n clk_ctrl a_lp a_lp_b a_lz[4]
+ a_lz[3] a_lz[2] a_lz[1] a_lz[0] a_ls[4] a_ls[3] a_ls[2] a_ls[1] a_ls[0]
+ a_rz[4] a_rz[3] a_rz[2] a_rz[1] a_rz[0] a_rs[4] a_rs[3] a_rs[2]
+ a_rs[1] a_rs[0] b_lp b_lp_b b_lz[4] b_lz[3]
+ b_lz[2] b_lz[1] b_lz[0] b_ls[4] b_ls[3] b_ls[2] b_ls[1] b_ls[0]
+ b_rz[4] b_rz[3] b_rz[2] b_rz[1] b_rz[0] b_rs[4] b_rs[3] b_rs[2] b_rs[1]
+ b_rs[0]  pga_rst int_rst int_az int_o cmp_clk
+ trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1]
+ trim_b[0] half half_b exc_sense_b exc_refr_b exc_dump_b mux_sense mux_refr dis bw_lo avdd avss clkgen

* estimated wire loads between the blocks; pout runs between the two drawn blocks, whose extraction holds it
cw2 vzero avss 30f
cw3 vcm avss 30f
cw4 vbpc avss 30f
cw5 vbn avss 30f
cw6 vbnc avss 30f
cw7 iref avss 30f
cw7b vbp avss 30f
cw8 sense avss 30f
cw9 refr avss 30f
cw10 vout avss 30f
cw11 vcal avss 30f
cw12 cmp_clk avss 30f
cw13 cmp avss 30f
cw14 a_lp avss 5f
cw15 a_lp_b avss 5f
cw16 a_lz[4] avss 5f
cw17 a_lz[3] avss 5f
cw18 a_lz[2] avss 5f
cw19 a_lz[1] avss 5f
cw20 a_lz[0] avss 5f
cw21 a_ls[4] avss 5f
cw22 a_ls[3] avss 5f
cw23 a_ls[2] avss 5f
cw24 a_ls[1] avss 5f
cw25 a_ls[0] avss 5f
cw26 a_rz[4] avss 5f
cw27 a_rz[3] avss 5f
cw28 a_rz[2] avss 5f
cw29 a_rz[1] avss 5f
cw30 a_rz[0] avss 5f
cw31 a_rs[4] avss 5f
cw32 a_rs[3] avss 5f
cw33 a_rs[2] avss 5f
cw34 a_rs[1] avss 5f
cw35 a_rs[0] avss 5f
cw36 b_lp avss 5f
cw37 b_lp_b avss 5f
cw38 b_lz[4] avss 5f
cw39 b_lz[3] avss 5f
cw40 b_lz[2] avss 5f
cw41 b_lz[1] avss 5f
cw42 b_lz[0] avss 5f
cw43 b_ls[4] avss 5f
cw44 b_ls[3] avss 5f
cw45 b_ls[2] avss 5f
cw46 b_ls[1] avss 5f
cw47 b_ls[0] avss 5f
cw48 b_rz[4] avss 5f
cw49 b_rz[3] avss 5f
cw50 b_rz[2] avss 5f
cw51 b_rz[1] avss 5f
cw52 b_rz[0] avss 5f
cw53 b_rs[4] avss 5f
cw54 b_rs[3] avss 5f
cw55 b_rs[2] avss 5f
cw56 b_rs[1] avss 5f
cw57 b_rs[0] avss 5f
cw58 pga_rst avss 5f
cw59 int_rst avss 5f
cw60 int_az avss 5f
cw61 int_o avss 5f
cw62 trim[5] avss 5f
cw63 trim[4] avss 5f
cw64 trim[3] avss 5f
cw65 trim[2] avss 5f
cw66 trim[1] avss 5f
cw67 trim[0] avss 5f
cw68 trim_b[5] avss 5f
cw69 trim_b[4] avss 5f
cw70 trim_b[3] avss 5f
cw71 trim_b[2] avss 5f
cw72 trim_b[1] avss 5f
cw73 trim_b[0] avss 5f
cw74 half avss 5f
cw75 half_b avss 5f
cw76 exc_sense_b avss 5f
cw77 exc_refr_b avss 5f
cw78 exc_dump_b avss 5f
cw79 mux_sense avss 5f
cw80 mux_refr avss 5f
cw81 dis avss 5f
cw82 bw_lo avss 5f
cw83 clk avss 10f
cw84 clk_ctrl avss 10f
cw85 a_lp_n avss 10f
cw86 a_lz_n[4] avss 10f
cw87 a_lz_n[3] avss 10f
cw88 a_lz_n[2] avss 10f
cw89 a_lz_n[1] avss 10f
cw90 a_lz_n[0] avss 10f
cw91 a_ls_n[4] avss 10f
cw92 a_ls_n[3] avss 10f
cw93 a_ls_n[2] avss 10f
cw94 a_ls_n[1] avss 10f
cw95 a_ls_n[0] avss 10f
cw96 a_rz_n[4] avss 10f
cw97 a_rz_n[3] avss 10f
cw98 a_rz_n[2] avss 10f
cw99 a_rz_n[1] avss 10f
cw100 a_rz_n[0] avss 10f
cw101 a_rs_n[4] avss 10f
cw102 a_rs_n[3] avss 10f
cw103 a_rs_n[2] avss 10f
cw104 a_rs_n[1] avss 10f
cw105 a_rs_n[0] avss 10f
cw106 b_lp_n avss 10f
cw107 b_lz_n[4] avss 10f
cw108 b_lz_n[3] avss 10f
cw109 b_lz_n[2] avss 10f
cw110 b_lz_n[1] avss 10f
cw111 b_lz_n[0] avss 10f
cw112 b_ls_n[4] avss 10f
cw113 b_ls_n[3] avss 10f
cw114 b_ls_n[2] avss 10f
cw115 b_ls_n[1] avss 10f
cw116 b_ls_n[0] avss 10f
cw117 b_rz_n[4] avss 10f
cw118 b_rz_n[3] avss 10f
cw119 b_rz_n[2] avss 10f
cw120 b_rz_n[1] avss 10f
cw121 b_rz_n[0] avss 10f
cw122 b_rs_n[4] avss 10f
cw123 b_rs_n[3] avss 10f
cw124 b_rs_n[2] avss 10f
cw125 b_rs_n[1] avss 10f
cw126 b_rs_n[0] avss 10f
cw127 pga_rst_n avss 10f
cw128 int_rst_n avss 10f
cw129 strobe_n avss 10f
cw130 trim_n[5] avss 10f
cw131 trim_n[4] avss 10f
cw132 trim_n[3] avss 10f
cw133 trim_n[2] avss 10f
cw134 trim_n[1] avss 10f
cw135 trim_n[0] avss 10f
cw136 half_n avss 10f
cw137 exc_on_n avss 10f
cw138 refsel_n avss 10f
cw139 dis_n avss 10f
cw140 bw_n avss 10f

.ends milcor_core
