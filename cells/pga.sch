v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input mux} -80 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=mux_sense}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=refr}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=mux_refr}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=x}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vss}
T {gain 8 from 200 fF units, large against the gate current noise on inn} 520 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=Cin[7:0] model=cap_cmim w=11.6u l=11.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l9 lab=x}
C {lab_pin.sym} 600 -170 0 0 {name=l10 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=Cf model=cap_cmim w=11.6u l=11.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 900 -170 0 0 {name=l12 lab=fb}
T {reset switch 1 um wide, so that with inn it keeps a pole far above the reset loop's crossover} 1120 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=pga_rst}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=vss}
T {vcm sampled in reset onto 2 pF, large against the gate current noise on inp} 1420 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 1480 -200 0 0 {name=l18 lab=ref_smp}
C {lab_pin.sym} 1520 -170 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 1520 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=Ch model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 1800 -170 0 0 {name=l22 lab=vss}
T {tail 4.4 uA, 18 fingers of the 4.8 um tail diode in bias} -80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M0 l=10u w=86.4u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
T {input pair of 40 um2 each, where its 1/f noise and gate current noise balance} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l28 lab=inp}
C {lab_pin.sym} 320 430 0 0 {name=l29 lab=f1}
C {lab_pin.sym} 320 400 0 0 {name=l30 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 620 430 0 0 {name=l33 lab=f2}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=tail}
T {sinks 2.7 uA, 11 fingers of the bias diode, leaving about 0.45 uA for the cascodes} -80 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M3 l=10u w=12.1u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l35 lab=f1}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 20 830 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M4 l=10u w=12.1u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l39 lab=f2}
C {lab_pin.sym} 280 800 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 320 830 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l42 lab=vss}
T {short cascodes keep the fold poles high} 520 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l43 lab=o1}
C {lab_pin.sym} 580 800 0 0 {name=l44 lab=vbnc}
C {lab_pin.sym} 620 830 0 0 {name=l45 lab=f1}
C {lab_pin.sym} 620 800 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l47 lab=out}
C {lab_pin.sym} 880 800 0 0 {name=l48 lab=vbnc}
C {lab_pin.sym} 920 830 0 0 {name=l49 lab=f2}
C {lab_pin.sym} 920 800 0 0 {name=l50 lab=vss}
T {long-channel mirror, 0.45 uA a side at low gm/Id, no cascode for headroom at 1.08 V} 820 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M7 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l52 lab=o1}
C {lab_pin.sym} 920 230 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 920 200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M8 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l56 lab=o1}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=vdd}
T {1.2 pF fixed load, sets the high bandwidth and so the noise} 1120 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=Cl model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1200 430 0 0 {name=l74 lab=vss}
T {0.37 pF low bandwidth load, switched at its bottom plate, small enough that the loop settles a bank at ff_wcs} 1420 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=Cbw model=cap_cmim w=15.6u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l67 lab=out}
C {lab_pin.sym} 1500 430 0 0 {name=l68 lab=bwb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l69 lab=bwb}
C {lab_pin.sym} 1480 800 0 0 {name=l70 lab=bw_lo}
C {lab_pin.sym} 1520 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l72 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p640 lab=sense}
C {iopin.sym} -400 -320 0 0 {name=p680 lab=refr}
C {iopin.sym} -400 -280 0 0 {name=p720 lab=mux_sense}
C {iopin.sym} -400 -240 0 0 {name=p760 lab=mux_refr}
C {iopin.sym} -400 -200 0 0 {name=p800 lab=pga_rst}
C {iopin.sym} -380 -200 0 0 {name=p800b lab=ref_smp}
C {iopin.sym} -400 -160 0 0 {name=p840 lab=bw_lo}
C {ipin.sym} -400 -120 0 0 {name=p880 lab=vcm}
C {opin.sym} -400 -80 0 0 {name=p920 lab=out}
C {iopin.sym} -380 -80 0 0 {name=p920b lab=fb}
C {iopin.sym} -400 -40 0 0 {name=p960 lab=vbp}
C {iopin.sym} -400 0 0 0 {name=p1000 lab=vbpc}
C {iopin.sym} -400 40 0 0 {name=p1040 lab=vbn}
C {iopin.sym} -400 80 0 0 {name=p1080 lab=vbnc}
C {iopin.sym} -400 120 0 0 {name=p1120 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p1160 lab=vss}
