v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode, same finger as the excitation array} -80 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=10u w=19.5u ng=65 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {power-down pull-up} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -100 0 0 {name=l9 lab=en}
C {lab_pin.sym} 640 -100 0 0 {name=l10 lab=en_b}
T {0.25 uA into the nmos diode, under a cascode diode that holds the tail sink M7 at the drain voltage of M4} -80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=10u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=vbn_casc}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 l=10u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 280 400 0 0 {name=l20 lab=en_b}
C {lab_pin.sym} 320 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l22 lab=vss}
T {4.8 um finger diode for the amplifier tails, two vbn fingers at the current density of M1} 2220 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=M6 l=10u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2280 200 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 2320 230 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 2320 200 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=M7 l=10u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l75 lab=vbp_sink}
C {lab_pin.sym} 2280 400 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 2320 430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M19 l=2u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l83 lab=vbn_casc}
C {lab_pin.sym} -20 300 0 0 {name=l84 lab=vbn_casc}
C {lab_pin.sym} 20 330 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 20 300 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=M20 l=2u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 2280 300 0 0 {name=l88 lab=vbn_casc}
C {lab_pin.sym} 2320 330 0 0 {name=l89 lab=vbp_sink}
C {lab_pin.sym} 2320 300 0 0 {name=l90 lab=vss}
T {power-down pull-up} 2520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l80 lab=en}
C {lab_pin.sym} 2620 230 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 2620 200 0 0 {name=l82 lab=vdd}
T {pmos cascode gate, tracks vdd} 520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 620 230 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M8 l=10u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l27 lab=vbpc}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 620 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l30 lab=vss}
T {nmos cascode gate, low enough that the pga cascode stays saturated with its output at vcm at ff_hot} 820 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M10 l=10u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 920 230 0 0 {name=l33 lab=vbnc}
C {lab_pin.sym} 920 200 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 880 400 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 920 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l38 lab=vss}
T {reference level, 0.5 uA into 560 kohm of rppd for its low tempco} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M12 l=10u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 1220 200 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R1[3:0] w=0.5u l=274u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l43 lab=vcm,r[2:0]}
C {lab_pin.sym} 1200 430 0 0 {name=l44 lab=r[2:0],vss}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 1400 430 0 0 {name=l46 lab=vss}
T {vcm low-pass into the buffer, 0.5 Mohm and 8 pF. Its 4 us time constant lets vzero settle within the 40 us of bias settling before the first frame.} 1120 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 700 0 0 {name=R3 w=0.5u l=187.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 1200 730 0 0 {name=l72 lab=vcm_lp}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=C3 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l73 lab=vcm_lp}
C {lab_pin.sym} 1400 730 0 0 {name=l74 lab=vss}
T {vzero buffer, unity-gain 5T ota with a 2 uA tail to sink the bank kicks} 1620 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=M13 l=10u w=38.4u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1680 -100 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 1720 -70 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 1720 -100 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1580 100 0 0 {name=l52 lab=vcm_lp}
C {lab_pin.sym} 1620 130 0 0 {name=l53 lab=mirror}
C {lab_pin.sym} 1620 100 0 0 {name=l54 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1780 100 0 0 {name=l56 lab=vzero_sense}
C {lab_pin.sym} 1820 130 0 0 {name=l57 lab=vzero}
C {lab_pin.sym} 1820 100 0 0 {name=l58 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M16 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 1580 300 0 0 {name=l60 lab=mirror}
C {lab_pin.sym} 1620 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M17 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l63 lab=vzero}
C {lab_pin.sym} 1780 300 0 0 {name=l64 lab=mirror}
C {lab_pin.sym} 1820 330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l66 lab=vss}
T {feedback gate fed through R2, where the loop bench opens the loop} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 520 0 0 {name=R2 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 490 0 0 {name=l69 lab=vzero}
C {lab_pin.sym} 1700 550 0 0 {name=l70 lab=vzero_sense}
T {holds vzero through the bank kicks} 1920 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=C1 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l67 lab=vzero}
C {lab_pin.sym} 2000 430 0 0 {name=l68 lab=vss}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=en}
C {opin.sym} -300 -220 0 0 {name=p3 lab=vbpc}
C {opin.sym} -300 -180 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -140 0 0 {name=p5 lab=vbnc}
C {opin.sym} -300 -100 0 0 {name=p6 lab=vcm}
C {opin.sym} -300 -60 0 0 {name=p7 lab=vzero}
C {opin.sym} -300 -40 0 0 {name=p10 lab=vbp}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p9 lab=vss}
