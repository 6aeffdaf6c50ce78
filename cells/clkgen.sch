v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {blanking, nested so the zero switches open first and the sampling gates last} -80 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 -400 0 0 {name=xs1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -400 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 -400 0 0 {name=l2 lab=s1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 -400 0 0 {name=xs2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 -400 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 240 -400 0 0 {name=l4 lab=s2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 -400 0 0 {name=xs3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 -400 0 0 {name=l5 lab=s2}
C {lab_pin.sym} 440 -400 0 0 {name=l6 lab=s3}
T {slow stages, about 2 ns each} 620 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l8 lab=s3}
C {lab_pin.sym} 720 -370 0 0 {name=l9 lab=r1}
C {lab_pin.sym} 720 -400 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=MN1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l11 lab=r1}
C {lab_pin.sym} 680 -250 0 0 {name=l12 lab=s3}
C {lab_pin.sym} 720 -220 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 720 -250 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CR1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l15 lab=r1}
C {lab_pin.sym} 900 -270 0 0 {name=l16 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -400 0 0 {name=xr1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 -400 0 0 {name=l17 lab=r1}
C {lab_pin.sym} 1140 -400 0 0 {name=l18 lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l20 lab=q1}
C {lab_pin.sym} 1320 -370 0 0 {name=l21 lab=r2}
C {lab_pin.sym} 1320 -400 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=MN2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l23 lab=r2}
C {lab_pin.sym} 1280 -250 0 0 {name=l24 lab=q1}
C {lab_pin.sym} 1320 -220 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1320 -250 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=CR2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l27 lab=r2}
C {lab_pin.sym} 1500 -270 0 0 {name=l28 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 -400 0 0 {name=xr2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 -400 0 0 {name=l29 lab=r2}
C {lab_pin.sym} 1740 -400 0 0 {name=l30 lab=e0}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1900 -400 0 0 {name=xe1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 -400 0 0 {name=l31 lab=e0}
C {lab_pin.sym} 1940 -400 0 0 {name=l32 lab=e1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2100 -400 0 0 {name=xe2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 -400 0 0 {name=l33 lab=e1}
C {lab_pin.sym} 2140 -400 0 0 {name=l34 lab=e2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -200 0 0 {name=xi0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -200 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 40 -200 0 0 {name=l36 lab=clk_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -200 0 0 {name=xi1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 -200 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 240 -200 0 0 {name=l38 lab=s1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -200 0 0 {name=xi2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 -200 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 440 -200 0 0 {name=l40 lab=s2_b}
T {zero switches, then summing node, then sampling gates} 1820 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1900 -200 0 0 {name=xb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 -220 0 0 {name=l41 lab=clk_b}
C {lab_pin.sym} 1840 -180 0 0 {name=l42 lab=e2}
C {lab_pin.sym} 1960 -200 0 0 {name=l43 lab=blank1}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2100 -200 0 0 {name=xb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 -220 0 0 {name=l44 lab=s1_b}
C {lab_pin.sym} 2040 -180 0 0 {name=l45 lab=e1}
C {lab_pin.sym} 2160 -200 0 0 {name=l46 lab=blank2}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2300 -200 0 0 {name=xb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 -220 0 0 {name=l47 lab=s2_b}
C {lab_pin.sym} 2240 -180 0 0 {name=l48 lab=e0}
C {lab_pin.sym} 2360 -200 0 0 {name=l49 lab=blank3}
T {controller clock, inside the shortest blank} -80 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 0 0 0 {name=xc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 0 0 0 {name=l50 lab=s3}
C {lab_pin.sym} 240 0 0 0 {name=l51 lab=clk_ctrl}
T {bank a} -80 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 200 0 0 {name=xalp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l52 lab=a_lp_n}
C {lab_pin.sym} -60 220 0 0 {name=l53 lab=blank3}
C {lab_pin.sym} 60 200 0 0 {name=l54 lab=a_lp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 200 0 0 {name=xalpb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 200 0 0 {name=l55 lab=a_lp}
C {lab_pin.sym} 240 200 0 0 {name=l56 lab=a_lp_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 200 0 0 {name=xalz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 180 0 0 {name=l57 lab=a_lz_n[4:0]}
C {lab_pin.sym} 340 220 0 0 {name=l58 lab=blank1*5}
C {lab_pin.sym} 460 200 0 0 {name=l59 lab=a_lz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 200 0 0 {name=xals[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 180 0 0 {name=l60 lab=a_ls_n[4:0]}
C {lab_pin.sym} 540 220 0 0 {name=l61 lab=blank2*5}
C {lab_pin.sym} 660 200 0 0 {name=l62 lab=a_ls[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 200 0 0 {name=xarz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 180 0 0 {name=l65 lab=a_rz_n[4:0]}
C {lab_pin.sym} 940 220 0 0 {name=l66 lab=blank1*5}
C {lab_pin.sym} 1060 200 0 0 {name=l67 lab=a_rz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 200 0 0 {name=xars[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 180 0 0 {name=l68 lab=a_rs_n[4:0]}
C {lab_pin.sym} 1140 220 0 0 {name=l69 lab=blank2*5}
C {lab_pin.sym} 1260 200 0 0 {name=l70 lab=a_rs[4:0]}
T {bank b} -80 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 400 0 0 {name=xblp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=l73 lab=b_lp_n}
C {lab_pin.sym} -60 420 0 0 {name=l74 lab=blank3}
C {lab_pin.sym} 60 400 0 0 {name=l75 lab=b_lp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 400 0 0 {name=xblpb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 400 0 0 {name=l76 lab=b_lp}
C {lab_pin.sym} 240 400 0 0 {name=l77 lab=b_lp_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 400 0 0 {name=xblz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 380 0 0 {name=l78 lab=b_lz_n[4:0]}
C {lab_pin.sym} 340 420 0 0 {name=l79 lab=blank1*5}
C {lab_pin.sym} 460 400 0 0 {name=l80 lab=b_lz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 400 0 0 {name=xbls[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 380 0 0 {name=l81 lab=b_ls_n[4:0]}
C {lab_pin.sym} 540 420 0 0 {name=l82 lab=blank2*5}
C {lab_pin.sym} 660 400 0 0 {name=l83 lab=b_ls[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 400 0 0 {name=xbrz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 380 0 0 {name=l86 lab=b_rz_n[4:0]}
C {lab_pin.sym} 940 420 0 0 {name=l87 lab=blank1*5}
C {lab_pin.sym} 1060 400 0 0 {name=l88 lab=b_rz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 400 0 0 {name=xbrs[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 380 0 0 {name=l89 lab=b_rs_n[4:0]}
C {lab_pin.sym} 1140 420 0 0 {name=l90 lab=blank2*5}
C {lab_pin.sym} 1260 400 0 0 {name=l91 lab=b_rs[4:0]}
T {zeroing switch opens first, output switch closes last} -80 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 600 0 0 {name=xpr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 580 0 0 {name=l94 lab=pga_rst_n}
C {lab_pin.sym} -60 620 0 0 {name=l95 lab=blank3}
C {lab_pin.sym} 60 600 0 0 {name=l96 lab=pga_rst}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 600 0 0 {name=xir VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 580 0 0 {name=l97 lab=int_rst_n}
C {lab_pin.sym} 140 620 0 0 {name=l98 lab=blank2}
C {lab_pin.sym} 260 600 0 0 {name=l99 lab=int_rst}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 600 0 0 {name=xiz VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 580 0 0 {name=l100 lab=int_rst_n}
C {lab_pin.sym} 340 620 0 0 {name=l101 lab=blank1}
C {lab_pin.sym} 460 600 0 0 {name=l102 lab=int_az}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 600 0 0 {name=xit VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 600 0 0 {name=l103 lab=int_rst_n}
C {lab_pin.sym} 640 600 0 0 {name=l104 lab=int_rst_t}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 600 0 0 {name=xio VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 580 0 0 {name=l105 lab=int_rst_t}
C {lab_pin.sym} 740 620 0 0 {name=l106 lab=blank1}
C {lab_pin.sym} 860 600 0 0 {name=l107 lab=int_o}
T {comparator evaluates while clk is low} 980 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 600 0 0 {name=xcc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 580 0 0 {name=l108 lab=strobe_n}
C {lab_pin.sym} 1040 620 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 1160 600 0 0 {name=l110 lab=cmp_clk}
T {static controls} -80 720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=xt[5:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 800 0 0 {name=l111 lab=trim_n[5:0]}
C {lab_pin.sym} 40 800 0 0 {name=l112 lab=trim[5:0]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 800 0 0 {name=xtb[5:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 800 0 0 {name=l113 lab=trim[5:0]}
C {lab_pin.sym} 240 800 0 0 {name=l114 lab=trim_b[5:0]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 800 0 0 {name=xh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 800 0 0 {name=l115 lab=half_n}
C {lab_pin.sym} 440 800 0 0 {name=l116 lab=half}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 800 0 0 {name=xhb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 800 0 0 {name=l117 lab=half}
C {lab_pin.sym} 640 800 0 0 {name=l118 lab=half_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 800 0 0 {name=xe VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 800 0 0 {name=l119 lab=exc_on_n}
C {lab_pin.sym} 840 800 0 0 {name=l120 lab=exc_on}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 800 0 0 {name=xrs VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 800 0 0 {name=l121 lab=refsel_n}
C {lab_pin.sym} 1040 800 0 0 {name=l122 lab=refsel}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 800 0 0 {name=xrb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 800 0 0 {name=l123 lab=refsel}
C {lab_pin.sym} 1240 800 0 0 {name=l124 lab=refsel_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1000 0 0 {name=xes VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 980 0 0 {name=l125 lab=exc_on}
C {lab_pin.sym} -60 1020 0 0 {name=l126 lab=refsel_b}
C {lab_pin.sym} 60 1000 0 0 {name=l127 lab=exc_sense_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 1000 0 0 {name=xer VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 980 0 0 {name=l128 lab=exc_on}
C {lab_pin.sym} 140 1020 0 0 {name=l129 lab=refsel}
C {lab_pin.sym} 260 1000 0 0 {name=l130 lab=exc_refr_b}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 1000 0 0 {name=xed VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1000 0 0 {name=l131 lab=exc_on}
C {lab_pin.sym} 440 1000 0 0 {name=l132 lab=exc_dump_b}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 1000 0 0 {name=xms VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 1000 0 0 {name=l133 lab=refsel_b}
C {lab_pin.sym} 640 1000 0 0 {name=l134 lab=mux_sense}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 1000 0 0 {name=xmr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 1000 0 0 {name=l135 lab=refsel}
C {lab_pin.sym} 840 1000 0 0 {name=l136 lab=mux_refr}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1000 0 0 {name=xd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 1000 0 0 {name=l137 lab=dis_n}
C {lab_pin.sym} 1040 1000 0 0 {name=l138 lab=dis}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 1000 0 0 {name=xbw VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1000 0 0 {name=l139 lab=bw_n}
C {lab_pin.sym} 1240 1000 0 0 {name=l140 lab=bw_lo}
C {ipin.sym} -400 -360 0 0 {name=p640 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p680 lab=a_lp_n}
C {ipin.sym} -400 -280 0 0 {name=p720 lab=a_lz_n[4:0]}
C {ipin.sym} -400 -240 0 0 {name=p760 lab=a_ls_n[4:0]}
C {ipin.sym} -400 -200 0 0 {name=p800 lab=a_rz_n[4:0]}
C {ipin.sym} -400 -160 0 0 {name=p840 lab=a_rs_n[4:0]}
C {ipin.sym} -400 -120 0 0 {name=p880 lab=b_lp_n}
C {ipin.sym} -400 -80 0 0 {name=p920 lab=b_lz_n[4:0]}
C {ipin.sym} -400 -40 0 0 {name=p960 lab=b_ls_n[4:0]}
C {ipin.sym} -400 0 0 0 {name=p1000 lab=b_rz_n[4:0]}
C {ipin.sym} -400 40 0 0 {name=p1040 lab=b_rs_n[4:0]}
C {ipin.sym} -400 80 0 0 {name=p1080 lab=pga_rst_n}
C {ipin.sym} -400 120 0 0 {name=p1120 lab=int_rst_n}
C {ipin.sym} -400 160 0 0 {name=p1160 lab=strobe_n}
C {ipin.sym} -400 200 0 0 {name=p1200 lab=trim_n[5:0]}
C {ipin.sym} -400 240 0 0 {name=p1240 lab=half_n}
C {ipin.sym} -400 280 0 0 {name=p1280 lab=exc_on_n}
C {ipin.sym} -400 320 0 0 {name=p1320 lab=refsel_n}
C {ipin.sym} -400 360 0 0 {name=p1360 lab=dis_n}
C {ipin.sym} -400 400 0 0 {name=p1400 lab=bw_n}
C {opin.sym} -400 440 0 0 {name=p1440 lab=clk_ctrl}
C {opin.sym} -400 480 0 0 {name=p1480 lab=a_lp}
C {opin.sym} -400 520 0 0 {name=p1520 lab=a_lp_b}
C {opin.sym} -400 560 0 0 {name=p1560 lab=a_lz[4:0]}
C {opin.sym} -400 600 0 0 {name=p1600 lab=a_ls[4:0]}
C {opin.sym} -400 680 0 0 {name=p1680 lab=a_rz[4:0]}
C {opin.sym} -400 720 0 0 {name=p1720 lab=a_rs[4:0]}
C {opin.sym} -400 800 0 0 {name=p1800 lab=b_lp}
C {opin.sym} -400 840 0 0 {name=p1840 lab=b_lp_b}
C {opin.sym} -400 880 0 0 {name=p1880 lab=b_lz[4:0]}
C {opin.sym} -400 920 0 0 {name=p1920 lab=b_ls[4:0]}
C {opin.sym} -400 1000 0 0 {name=p2000 lab=b_rz[4:0]}
C {opin.sym} -400 1040 0 0 {name=p2040 lab=b_rs[4:0]}
C {opin.sym} -400 1120 0 0 {name=p2120 lab=pga_rst}
C {opin.sym} -400 1160 0 0 {name=p2160 lab=int_rst}
C {opin.sym} -400 1200 0 0 {name=p2200 lab=int_az}
C {opin.sym} -400 1240 0 0 {name=p2240 lab=int_o}
C {opin.sym} -400 1280 0 0 {name=p2280 lab=cmp_clk}
C {opin.sym} -400 1320 0 0 {name=p2320 lab=trim[5:0]}
C {opin.sym} -400 1360 0 0 {name=p2360 lab=trim_b[5:0]}
C {opin.sym} -400 1400 0 0 {name=p2400 lab=half}
C {opin.sym} -400 1440 0 0 {name=p2440 lab=half_b}
C {opin.sym} -400 1480 0 0 {name=p2480 lab=exc_sense_b}
C {opin.sym} -400 1520 0 0 {name=p2520 lab=exc_refr_b}
C {opin.sym} -400 1560 0 0 {name=p2560 lab=exc_dump_b}
C {opin.sym} -400 1600 0 0 {name=p2600 lab=mux_sense}
C {opin.sym} -400 1640 0 0 {name=p2640 lab=mux_refr}
C {opin.sym} -400 1680 0 0 {name=p2680 lab=dis}
C {opin.sym} -400 1720 0 0 {name=p2720 lab=bw_lo}
C {iopin.sym} -400 1760 0 0 {name=p2760 lab=vdd}
C {iopin.sym} -400 1800 0 0 {name=p2800 lab=vss}
