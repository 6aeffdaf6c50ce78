v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {base, 172 fingers of 0.3/10} -80 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=51.6u ng=172 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=m6}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.5u w=51.6u ng=172 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=m6}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=isum}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {bit 5, 32 finger(s)} 220 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M50 l=10u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=mb5}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M51 l=0.5u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=mb5}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=cb5}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l17 lab=cb5}
C {lab_pin.sym} 280 400 0 0 {name=l18 lab=trim_b[5]}
C {lab_pin.sym} 320 430 0 0 {name=l19 lab=isum}
C {lab_pin.sym} 320 400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l21 lab=cb5}
C {lab_pin.sym} 280 600 0 0 {name=l22 lab=trim[5]}
C {lab_pin.sym} 320 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l24 lab=vdd}
T {bit 4, 16 finger(s)} 520 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M40 l=10u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=mb4}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M41 l=0.5u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=mb4}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=cb4}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=cb4}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=trim_b[4]}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=isum}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=cb4}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=trim[4]}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vdd}
T {bit 3, 8 finger(s)} 820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M30 l=10u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=mb3}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M31 l=0.5u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=mb3}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=cb3}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l49 lab=cb3}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=trim_b[3]}
C {lab_pin.sym} 920 430 0 0 {name=l51 lab=isum}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=cb3}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=trim[3]}
C {lab_pin.sym} 920 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=vdd}
T {bit 2, 4 finger(s)} 1120 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M20 l=10u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=mb2}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M21 l=0.5u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l61 lab=mb2}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1220 230 0 0 {name=l63 lab=cb2}
C {lab_pin.sym} 1220 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=cb2}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=trim_b[2]}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=isum}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=cb2}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=trim[2]}
C {lab_pin.sym} 1220 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l72 lab=vdd}
T {bit 1, 2 finger(s)} 1420 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M10 l=10u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1520 30 0 0 {name=l75 lab=mb1}
C {lab_pin.sym} 1520 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M11 l=0.5u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l77 lab=mb1}
C {lab_pin.sym} 1480 200 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 1520 230 0 0 {name=l79 lab=cb1}
C {lab_pin.sym} 1520 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l81 lab=cb1}
C {lab_pin.sym} 1480 400 0 0 {name=l82 lab=trim_b[1]}
C {lab_pin.sym} 1520 430 0 0 {name=l83 lab=isum}
C {lab_pin.sym} 1520 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=cb1}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=trim[1]}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vdd}
T {bit 0, 1 finger(s)} 1720 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M00 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1820 30 0 0 {name=l91 lab=mb0}
C {lab_pin.sym} 1820 0 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M01 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l93 lab=mb0}
C {lab_pin.sym} 1780 200 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 1820 230 0 0 {name=l95 lab=cb0}
C {lab_pin.sym} 1820 200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l97 lab=cb0}
C {lab_pin.sym} 1780 400 0 0 {name=l98 lab=trim_b[0]}
C {lab_pin.sym} 1820 430 0 0 {name=l99 lab=isum}
C {lab_pin.sym} 1820 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l101 lab=cb0}
C {lab_pin.sym} 1780 600 0 0 {name=l102 lab=trim[0]}
C {lab_pin.sym} 1820 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l104 lab=vdd}
T {half step, two fingers in series} 2020 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MH0 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 2120 -170 0 0 {name=l107 lab=mh0}
C {lab_pin.sym} 2120 -200 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MH1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l109 lab=mh0}
C {lab_pin.sym} 2080 0 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 2120 30 0 0 {name=l111 lab=mh1}
C {lab_pin.sym} 2120 0 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MH2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l113 lab=mh1}
C {lab_pin.sym} 2080 200 0 0 {name=l114 lab=vbpc}
C {lab_pin.sym} 2120 230 0 0 {name=l115 lab=ch}
C {lab_pin.sym} 2120 200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l117 lab=ch}
C {lab_pin.sym} 2080 400 0 0 {name=l118 lab=half_b}
C {lab_pin.sym} 2120 430 0 0 {name=l119 lab=isum}
C {lab_pin.sym} 2120 400 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l121 lab=ch}
C {lab_pin.sym} 2080 600 0 0 {name=l122 lab=half}
C {lab_pin.sym} 2120 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l124 lab=vdd}
T {steering, make before break} 2420 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l125 lab=isum}
C {lab_pin.sym} 2480 400 0 0 {name=l126 lab=exc_sense_b}
C {lab_pin.sym} 2520 430 0 0 {name=l127 lab=sense}
C {lab_pin.sym} 2520 400 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l129 lab=isum}
C {lab_pin.sym} 2780 400 0 0 {name=l130 lab=exc_refr_b}
C {lab_pin.sym} 2820 430 0 0 {name=l131 lab=refr}
C {lab_pin.sym} 2820 400 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 400 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l133 lab=isum}
C {lab_pin.sym} 3080 400 0 0 {name=l134 lab=exc_dump_b}
C {lab_pin.sym} 3120 430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3120 400 0 0 {name=l136 lab=vdd}
T {pin discharge, 10 pF in well under a cycle} 2420 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l137 lab=sense}
C {lab_pin.sym} 2480 800 0 0 {name=l138 lab=dis}
C {lab_pin.sym} 2520 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2520 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l141 lab=refr}
C {lab_pin.sym} 2780 800 0 0 {name=l142 lab=dis}
C {lab_pin.sym} 2820 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l144 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p640 lab=trim[5:0]}
C {ipin.sym} -400 -320 0 0 {name=p680 lab=trim_b[5:0]}
C {ipin.sym} -400 -280 0 0 {name=p720 lab=half}
C {ipin.sym} -400 -240 0 0 {name=p760 lab=half_b}
C {ipin.sym} -400 -200 0 0 {name=p800 lab=exc_sense_b}
C {ipin.sym} -400 -160 0 0 {name=p840 lab=exc_refr_b}
C {ipin.sym} -400 -120 0 0 {name=p880 lab=exc_dump_b}
C {ipin.sym} -400 -80 0 0 {name=p920 lab=dis}
C {iopin.sym} -400 -40 0 0 {name=p960 lab=sense}
C {iopin.sym} -400 0 0 0 {name=p1000 lab=refr}
C {iopin.sym} -400 40 0 0 {name=p1040 lab=vbp}
C {iopin.sym} -400 80 0 0 {name=p1080 lab=vbpc}
C {iopin.sym} -400 120 0 0 {name=p1120 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p1160 lab=vss}
