v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bank a: groups 8 4 2 1 1, bottom-plate switched, minimum-width zero and summing-node switches, equal so that their channel charges cancel at the end of a transfer} -80 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MAN[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=in*5}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=a_lp*5}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=al[4:0]}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss*5}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MAP[4:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=in*5}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=a_lp_b*5}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=al[4:0]}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vdd*5}
T {100 fF units} 520 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CA[15:0] model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l9 lab=al[4]*8,al[3]*4,al[2]*2,al[1],al[0]}
C {lab_pin.sym} 600 -570 0 0 {name=l10 lab=ar[4]*8,ar[3]*4,ar[2]*2,ar[1],ar[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MALZ[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l11 lab=al[4:0]}
C {lab_pin.sym} 880 -600 0 0 {name=l12 lab=a_lz[4:0]}
C {lab_pin.sym} 920 -570 0 0 {name=l13 lab=vzero*5}
C {lab_pin.sym} 920 -600 0 0 {name=l14 lab=vss*5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MALS[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l15 lab=al[4:0]}
C {lab_pin.sym} 1180 -600 0 0 {name=l16 lab=a_ls[4:0]}
C {lab_pin.sym} 1220 -570 0 0 {name=l17 lab=sum*5}
C {lab_pin.sym} 1220 -600 0 0 {name=l18 lab=vss*5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MARZ[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l23 lab=ar[4:0]}
C {lab_pin.sym} 1780 -600 0 0 {name=l24 lab=a_rz[4:0]}
C {lab_pin.sym} 1820 -570 0 0 {name=l25 lab=vzero*5}
C {lab_pin.sym} 1820 -600 0 0 {name=l26 lab=vss*5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MARS[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l27 lab=ar[4:0]}
C {lab_pin.sym} 2080 -600 0 0 {name=l28 lab=a_rs[4:0]}
C {lab_pin.sym} 2120 -570 0 0 {name=l29 lab=sum*5}
C {lab_pin.sym} 2120 -600 0 0 {name=l30 lab=vss*5}
T {bank b: groups 8 4 2 1 1, bottom-plate switched, minimum-width zero and summing-node switches, equal so that their channel charges cancel at the end of a transfer} -80 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MBN[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l35 lab=in*5}
C {lab_pin.sym} -20 -300 0 0 {name=l36 lab=b_lp*5}
C {lab_pin.sym} 20 -270 0 0 {name=l37 lab=bl[4:0]}
C {lab_pin.sym} 20 -300 0 0 {name=l38 lab=vss*5}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MBP[4:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l39 lab=in*5}
C {lab_pin.sym} 280 -300 0 0 {name=l40 lab=b_lp_b*5}
C {lab_pin.sym} 320 -270 0 0 {name=l41 lab=bl[4:0]}
C {lab_pin.sym} 320 -300 0 0 {name=l42 lab=vdd*5}
T {100 fF units} 520 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CB[15:0] model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l43 lab=bl[4]*8,bl[3]*4,bl[2]*2,bl[1],bl[0]}
C {lab_pin.sym} 600 -270 0 0 {name=l44 lab=br[4]*8,br[3]*4,br[2]*2,br[1],br[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MBLZ[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l45 lab=bl[4:0]}
C {lab_pin.sym} 880 -300 0 0 {name=l46 lab=b_lz[4:0]}
C {lab_pin.sym} 920 -270 0 0 {name=l47 lab=vzero*5}
C {lab_pin.sym} 920 -300 0 0 {name=l48 lab=vss*5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MBLS[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l49 lab=bl[4:0]}
C {lab_pin.sym} 1180 -300 0 0 {name=l50 lab=b_ls[4:0]}
C {lab_pin.sym} 1220 -270 0 0 {name=l51 lab=sum*5}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 lab=vss*5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MBRZ[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l57 lab=br[4:0]}
C {lab_pin.sym} 1780 -300 0 0 {name=l58 lab=b_rz[4:0]}
C {lab_pin.sym} 1820 -270 0 0 {name=l59 lab=vzero*5}
C {lab_pin.sym} 1820 -300 0 0 {name=l60 lab=vss*5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MBRS[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l61 lab=br[4:0]}
C {lab_pin.sym} 2080 -300 0 0 {name=l62 lab=b_rs[4:0]}
C {lab_pin.sym} 2120 -270 0 0 {name=l63 lab=sum*5}
C {lab_pin.sym} 2120 -300 0 0 {name=l64 lab=vss*5}
T {feedback equal to one bank, fb is tied to vout a level up so the loop can be opened there} -80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CF[15:0] model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l69 lab=cfo*16}
C {lab_pin.sym} 0 230 0 0 {name=l70 lab=sum*16}
T {offset store in series with the ota input, 2 pF so that the input gate current ramps it slowly} 220 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CAZ model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l71 lab=sum}
C {lab_pin.sym} 300 230 0 0 {name=l72 lab=inn}
T {reset and auto-zero} 520 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l73 lab=sum}
C {lab_pin.sym} 580 200 0 0 {name=l74 lab=int_rst}
C {lab_pin.sym} 620 230 0 0 {name=l75 lab=vzero}
C {lab_pin.sym} 620 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l77 lab=cfo}
C {lab_pin.sym} 880 200 0 0 {name=l78 lab=int_rst}
C {lab_pin.sym} 920 230 0 0 {name=l79 lab=vzero}
C {lab_pin.sym} 920 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MAZ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l81 lab=fb}
C {lab_pin.sym} 1180 200 0 0 {name=l82 lab=int_az}
C {lab_pin.sym} 1220 230 0 0 {name=l83 lab=inn}
C {lab_pin.sym} 1220 200 0 0 {name=l84 lab=vss}
T {output switch, open while the ota zeroes} 1420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l85 lab=cfo}
C {lab_pin.sym} 1480 200 0 0 {name=l86 lab=int_o}
C {lab_pin.sym} 1520 230 0 0 {name=l87 lab=fb}
C {lab_pin.sym} 1520 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l89 lab=cfo}
C {lab_pin.sym} 1780 200 0 0 {name=l90 lab=int_o_b}
C {lab_pin.sym} 1820 230 0 0 {name=l91 lab=fb}
C {lab_pin.sym} 1820 200 0 0 {name=l92 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 200 0 0 {name=l93 lab=int_o}
C {lab_pin.sym} 2140 200 0 0 {name=l94 lab=int_o_b}
T {two-stage miller ota, 0.5 uA input stage, 4 um2 input gates to keep their tunnelling current low} -80 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M0 l=10u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=vbp}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l99 lab=tail}
C {lab_pin.sym} 280 800 0 0 {name=l100 lab=inn}
C {lab_pin.sym} 320 830 0 0 {name=l101 lab=d1}
C {lab_pin.sym} 320 800 0 0 {name=l102 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 580 800 0 0 {name=l104 lab=vzero}
C {lab_pin.sym} 620 830 0 0 {name=l105 lab=x}
C {lab_pin.sym} 620 800 0 0 {name=l106 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l107 lab=d1}
C {lab_pin.sym} 280 1100 0 0 {name=l108 lab=d1}
C {lab_pin.sym} 320 1130 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 320 1100 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l111 lab=x}
C {lab_pin.sym} 580 1100 0 0 {name=l112 lab=d1}
C {lab_pin.sym} 620 1130 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l114 lab=vss}
T {2 uA output stage for the adc load} 820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M6 l=10u w=38.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 920 630 0 0 {name=l117 lab=vout}
C {lab_pin.sym} 920 600 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M5 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l119 lab=vout}
C {lab_pin.sym} 880 1100 0 0 {name=l120 lab=x}
C {lab_pin.sym} 920 1130 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 920 1100 0 0 {name=l122 lab=vss}
T {miller, zero moved by rz near 1/gm5} 1120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RZ w=0.5u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l123 lab=x}
C {lab_pin.sym} 1200 930 0 0 {name=l124 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 1200 1100 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l125 lab=cz}
C {lab_pin.sym} 1200 1130 0 0 {name=l126 lab=vout}
C {ipin.sym} -400 -360 0 0 {name=p640 lab=in}
C {iopin.sym} -400 -320 0 0 {name=p680 lab=vzero}
C {opin.sym} -400 -280 0 0 {name=p720 lab=vout}
C {iopin.sym} -380 -280 0 0 {name=p720b lab=fb}
C {ipin.sym} -400 -240 0 0 {name=p760 lab=a_lp}
C {ipin.sym} -400 -200 0 0 {name=p800 lab=a_lp_b}
C {ipin.sym} -400 -160 0 0 {name=p840 lab=a_lz[4:0]}
C {ipin.sym} -400 -120 0 0 {name=p880 lab=a_ls[4:0]}
C {ipin.sym} -400 -40 0 0 {name=p960 lab=a_rz[4:0]}
C {ipin.sym} -400 0 0 0 {name=p1000 lab=a_rs[4:0]}
C {ipin.sym} -400 80 0 0 {name=p1080 lab=b_lp}
C {ipin.sym} -400 120 0 0 {name=p1120 lab=b_lp_b}
C {ipin.sym} -400 160 0 0 {name=p1160 lab=b_lz[4:0]}
C {ipin.sym} -400 200 0 0 {name=p1200 lab=b_ls[4:0]}
C {ipin.sym} -400 280 0 0 {name=p1280 lab=b_rz[4:0]}
C {ipin.sym} -400 320 0 0 {name=p1320 lab=b_rs[4:0]}
C {ipin.sym} -400 400 0 0 {name=p1400 lab=int_rst}
C {ipin.sym} -400 440 0 0 {name=p1440 lab=int_az}
C {ipin.sym} -400 480 0 0 {name=p1480 lab=int_o}
C {iopin.sym} -400 520 0 0 {name=p1520 lab=vbp}
C {iopin.sym} -400 560 0 0 {name=p1560 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p1600 lab=vss}
