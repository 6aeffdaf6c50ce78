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

xbias iref en vbpc vbn vbnc vcm vzero avdd avss bias
xexc trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[5] trim_b[4] trim_b[3] trim_b[2]
+ trim_b[1] trim_b[0] half half_b exc_sense_b exc_refr_b exc_dump_b dis sense refr iref vbpc avdd
+ avss exc
xpga sense refr mux_sense mux_refr pga_rst pga_rst bw_lo vcm pout pout iref vbpc vbn vbnc avdd avss pga
xint pout vzero vout vout a_lp a_lp_b a_lz[4] a_lz[3] a_lz[2] a_lz[1] a_lz[0] a_ls[4] a_ls[3]
+ a_ls[2] a_ls[1] a_ls[0] a_ls_d[4] a_ls_d[3] a_ls_d[2] a_ls_d[1] a_ls_d[0] a_rz[4] a_rz[3]
+ a_rz[2] a_rz[1] a_rz[0] a_rs[4] a_rs[3] a_rs[2] a_rs[1] a_rs[0] a_rs_d[4] a_rs_d[3] a_rs_d[2]
+ a_rs_d[1] a_rs_d[0] b_lp b_lp_b b_lz[4] b_lz[3] b_lz[2] b_lz[1] b_lz[0] b_ls[4] b_ls[3] b_ls[2]
+ b_ls[1] b_ls[0] b_ls_d[4] b_ls_d[3] b_ls_d[2] b_ls_d[1] b_ls_d[0] b_rz[4] b_rz[3] b_rz[2] b_rz[1]
+ b_rz[0] b_rs[4] b_rs[3] b_rs[2] b_rs[1] b_rs[0] b_rs_d[4] b_rs_d[3] b_rs_d[2] b_rs_d[1] b_rs_d[0]
+ int_rst int_az int_o iref avdd avss integrator
xcmp vout vcal cmp_clk cmp avdd avss comparator
xclk clk a_lp_n a_lz_n[4] a_lz_n[3] a_lz_n[2] a_lz_n[1] a_lz_n[0] a_ls_n[4] a_ls_n[3] a_ls_n[2]
+ a_ls_n[1] a_ls_n[0] a_rz_n[4] a_rz_n[3] a_rz_n[2] a_rz_n[1] a_rz_n[0] a_rs_n[4] a_rs_n[3]
+ a_rs_n[2] a_rs_n[1] a_rs_n[0] b_lp_n b_lz_n[4] b_lz_n[3] b_lz_n[2] b_lz_n[1] b_lz_n[0] b_ls_n[4]
+ b_ls_n[3] b_ls_n[2] b_ls_n[1] b_ls_n[0] b_rz_n[4] b_rz_n[3] b_rz_n[2] b_rz_n[1] b_rz_n[0] b_rs_n[4]
+ b_rs_n[3] b_rs_n[2] b_rs_n[1] b_rs_n[0] pga_rst_n int_rst_n strobe_n trim_n[5] trim_n[4] trim_n[3]
+ trim_n[2] trim_n[1] trim_n[0] half_n exc_on_n refsel_n dis_n bw_n clk_ctrl a_lp a_lp_b a_lz[4]
+ a_lz[3] a_lz[2] a_lz[1] a_lz[0] a_ls[4] a_ls[3] a_ls[2] a_ls[1] a_ls[0] a_ls_d[4] a_ls_d[3]
+ a_ls_d[2] a_ls_d[1] a_ls_d[0] a_rz[4] a_rz[3] a_rz[2] a_rz[1] a_rz[0] a_rs[4] a_rs[3] a_rs[2]
+ a_rs[1] a_rs[0] a_rs_d[4] a_rs_d[3] a_rs_d[2] a_rs_d[1] a_rs_d[0] b_lp b_lp_b b_lz[4] b_lz[3]
+ b_lz[2] b_lz[1] b_lz[0] b_ls[4] b_ls[3] b_ls[2] b_ls[1] b_ls[0] b_ls_d[4] b_ls_d[3] b_ls_d[2]
+ b_ls_d[1] b_ls_d[0] b_rz[4] b_rz[3] b_rz[2] b_rz[1] b_rz[0] b_rs[4] b_rs[3] b_rs[2] b_rs[1]
+ b_rs[0] b_rs_d[4] b_rs_d[3] b_rs_d[2] b_rs_d[1] b_rs_d[0]  pga_rst int_rst int_az int_o cmp_clk
+ trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1]
+ trim_b[0] half half_b exc_sense_b exc_refr_b exc_dump_b mux_sense mux_refr dis bw_lo avdd avss clkgen

* estimated wire loads of the undrawn blocks
cw1 pout avss 30f
cw2 vzero avss 30f
cw3 vcm avss 30f
cw4 vbpc avss 30f
cw5 vbn avss 30f
cw6 vbnc avss 30f
cw7 iref avss 30f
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
cw26 a_ls_d[4] avss 5f
cw27 a_ls_d[3] avss 5f
cw28 a_ls_d[2] avss 5f
cw29 a_ls_d[1] avss 5f
cw30 a_ls_d[0] avss 5f
cw31 a_rz[4] avss 5f
cw32 a_rz[3] avss 5f
cw33 a_rz[2] avss 5f
cw34 a_rz[1] avss 5f
cw35 a_rz[0] avss 5f
cw36 a_rs[4] avss 5f
cw37 a_rs[3] avss 5f
cw38 a_rs[2] avss 5f
cw39 a_rs[1] avss 5f
cw40 a_rs[0] avss 5f
cw41 a_rs_d[4] avss 5f
cw42 a_rs_d[3] avss 5f
cw43 a_rs_d[2] avss 5f
cw44 a_rs_d[1] avss 5f
cw45 a_rs_d[0] avss 5f
cw46 b_lp avss 5f
cw47 b_lp_b avss 5f
cw48 b_lz[4] avss 5f
cw49 b_lz[3] avss 5f
cw50 b_lz[2] avss 5f
cw51 b_lz[1] avss 5f
cw52 b_lz[0] avss 5f
cw53 b_ls[4] avss 5f
cw54 b_ls[3] avss 5f
cw55 b_ls[2] avss 5f
cw56 b_ls[1] avss 5f
cw57 b_ls[0] avss 5f
cw58 b_ls_d[4] avss 5f
cw59 b_ls_d[3] avss 5f
cw60 b_ls_d[2] avss 5f
cw61 b_ls_d[1] avss 5f
cw62 b_ls_d[0] avss 5f
cw63 b_rz[4] avss 5f
cw64 b_rz[3] avss 5f
cw65 b_rz[2] avss 5f
cw66 b_rz[1] avss 5f
cw67 b_rz[0] avss 5f
cw68 b_rs[4] avss 5f
cw69 b_rs[3] avss 5f
cw70 b_rs[2] avss 5f
cw71 b_rs[1] avss 5f
cw72 b_rs[0] avss 5f
cw73 b_rs_d[4] avss 5f
cw74 b_rs_d[3] avss 5f
cw75 b_rs_d[2] avss 5f
cw76 b_rs_d[1] avss 5f
cw77 b_rs_d[0] avss 5f
cw78 pga_rst avss 5f
cw79 int_rst avss 5f
cw80 int_az avss 5f
cw81 int_o avss 5f
cw82 trim[5] avss 5f
cw83 trim[4] avss 5f
cw84 trim[3] avss 5f
cw85 trim[2] avss 5f
cw86 trim[1] avss 5f
cw87 trim[0] avss 5f
cw88 trim_b[5] avss 5f
cw89 trim_b[4] avss 5f
cw90 trim_b[3] avss 5f
cw91 trim_b[2] avss 5f
cw92 trim_b[1] avss 5f
cw93 trim_b[0] avss 5f
cw94 half avss 5f
cw95 half_b avss 5f
cw96 exc_sense_b avss 5f
cw97 exc_refr_b avss 5f
cw98 exc_dump_b avss 5f
cw99 mux_sense avss 5f
cw100 mux_refr avss 5f
cw101 dis avss 5f
cw102 bw_lo avss 5f
cw103 clk avss 10f
cw104 clk_ctrl avss 10f
cw105 a_lp_n avss 10f
cw106 a_lz_n[4] avss 10f
cw107 a_lz_n[3] avss 10f
cw108 a_lz_n[2] avss 10f
cw109 a_lz_n[1] avss 10f
cw110 a_lz_n[0] avss 10f
cw111 a_ls_n[4] avss 10f
cw112 a_ls_n[3] avss 10f
cw113 a_ls_n[2] avss 10f
cw114 a_ls_n[1] avss 10f
cw115 a_ls_n[0] avss 10f
cw116 a_rz_n[4] avss 10f
cw117 a_rz_n[3] avss 10f
cw118 a_rz_n[2] avss 10f
cw119 a_rz_n[1] avss 10f
cw120 a_rz_n[0] avss 10f
cw121 a_rs_n[4] avss 10f
cw122 a_rs_n[3] avss 10f
cw123 a_rs_n[2] avss 10f
cw124 a_rs_n[1] avss 10f
cw125 a_rs_n[0] avss 10f
cw126 b_lp_n avss 10f
cw127 b_lz_n[4] avss 10f
cw128 b_lz_n[3] avss 10f
cw129 b_lz_n[2] avss 10f
cw130 b_lz_n[1] avss 10f
cw131 b_lz_n[0] avss 10f
cw132 b_ls_n[4] avss 10f
cw133 b_ls_n[3] avss 10f
cw134 b_ls_n[2] avss 10f
cw135 b_ls_n[1] avss 10f
cw136 b_ls_n[0] avss 10f
cw137 b_rz_n[4] avss 10f
cw138 b_rz_n[3] avss 10f
cw139 b_rz_n[2] avss 10f
cw140 b_rz_n[1] avss 10f
cw141 b_rz_n[0] avss 10f
cw142 b_rs_n[4] avss 10f
cw143 b_rs_n[3] avss 10f
cw144 b_rs_n[2] avss 10f
cw145 b_rs_n[1] avss 10f
cw146 b_rs_n[0] avss 10f
cw147 pga_rst_n avss 10f
cw148 int_rst_n avss 10f
cw149 strobe_n avss 10f
cw150 trim_n[5] avss 10f
cw151 trim_n[4] avss 10f
cw152 trim_n[3] avss 10f
cw153 trim_n[2] avss 10f
cw154 trim_n[1] avss 10f
cw155 trim_n[0] avss 10f
cw156 half_n avss 10f
cw157 exc_on_n avss 10f
cw158 refsel_n avss 10f
cw159 dis_n avss 10f
cw160 bw_n avss 10f

.ends milcor_core
