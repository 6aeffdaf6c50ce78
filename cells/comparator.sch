v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -640 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -640 -520 0 0 {name=p2 lab=inn}
C {ipin.sym} -640 -480 0 0 {name=p3 lab=clk}
C {opin.sym} -480 -440 0 0 {name=p4 lab=out}
C {iopin.sym} -640 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -640 -360 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -370 2 0 {name=l1 lab=dn}
C {lab_pin.sym} -380 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -340 -430 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -340 -400 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -370 2 0 {name=l5 lab=dn}
C {lab_pin.sym} -180 -400 0 0 {name=l6 lab=dp}
C {lab_pin.sym} -140 -430 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} -140 -400 2 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 1 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -370 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 180 -400 2 0 {name=l10 lab=dn}
C {lab_pin.sym} 140 -430 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 140 -400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -400 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 380 -400 2 0 {name=l14 lab=clk}
C {lab_pin.sym} 340 -430 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -220 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -250 2 0 {name=l17 lab=dn}
C {lab_pin.sym} -180 -220 0 0 {name=l18 lab=dp}
C {lab_pin.sym} -140 -190 2 0 {name=l19 lab=xp}
C {lab_pin.sym} -140 -220 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -220 0 1 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -250 0 0 {name=l21 lab=dp}
C {lab_pin.sym} 180 -220 2 0 {name=l22 lab=dn}
C {lab_pin.sym} 140 -190 0 0 {name=l23 lab=xn}
C {lab_pin.sym} 140 -220 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -60 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -30 2 0 {name=l25 lab=xp}
C {lab_pin.sym} -380 -60 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -340 -90 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} -340 -60 2 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=M1 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -70 2 0 {name=l29 lab=xp}
C {lab_pin.sym} -180 -40 0 0 {name=l30 lab=inp}
C {lab_pin.sym} -140 -10 2 0 {name=l31 lab=tail}
C {lab_pin.sym} -140 -40 2 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 1 {name=M2 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -70 0 0 {name=l33 lab=xn}
C {lab_pin.sym} 180 -40 2 0 {name=l34 lab=inn}
C {lab_pin.sym} 140 -10 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 140 -40 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -60 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 380 -60 2 0 {name=l38 lab=clk}
C {lab_pin.sym} 340 -90 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 340 -60 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 2 0 {name=l41 lab=tail}
C {lab_pin.sym} -20 140 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 170 2 0 {name=l43 lab=foot}
C {lab_pin.sym} 20 140 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l45 lab=foot}
C {lab_pin.sym} -20 300 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -390 2 0 {name=l49 lab=set}
C {lab_pin.sym} 580 -420 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 620 -450 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 -420 2 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -340 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -370 2 0 {name=l53 lab=set}
C {lab_pin.sym} 580 -340 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 620 -310 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 -340 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 2 0 {name=l57 lab=rst}
C {lab_pin.sym} 580 -240 0 0 {name=l58 lab=dp}
C {lab_pin.sym} 620 -270 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 -240 2 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=M16 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 2 0 {name=l61 lab=rst}
C {lab_pin.sym} 580 -160 0 0 {name=l62 lab=dp}
C {lab_pin.sym} 620 -130 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 -160 2 0 {name=l64 lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -420 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 840 -380 0 0 {name=l66 lab=outb}
C {lab_pin.sym} 960 -400 2 0 {name=l67 lab=out}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -220 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -240 0 0 {name=l68 lab=set}
C {lab_pin.sym} 840 -200 0 0 {name=l69 lab=out}
C {lab_pin.sym} 960 -220 2 0 {name=l70 lab=outb}
T {precharge and pmos latch} -120 -480 0 0 0.2 0.2 {}
T {25 um2 each for offset} -60 -40 0 0 0.2 0.2 {}
T {The tail is two long devices in series. Its small current keeps the
input pair in weak inversion until the latch decides, so little gate
charge is drawn from inp before the decision.} 80 120 0 0 0.2 0.2 {}
T {Long inverters sense dn and dp, because these fall slowly with
the small tail current and a standard cell would conduct for
hundreds of nanoseconds.} 540 -520 0 0 0.2 0.2 {}
T {set-reset latch} 820 -480 0 0 0.2 0.2 {}
