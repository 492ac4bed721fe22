v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=A}
C {opin.sym} -400 -240 0 0 {name=p5 lab=Y}
C {opin.sym} -400 -200 0 0 {name=p6 lab=YB}
T {INPUT INVERTERS (VDDD)} -240 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -440 2 0 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -470 2 0 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -410 2 0 {name=l4 sig_type=std_logic lab=a_inv}
T {twice the NMOS width for a centred threshold} 110 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -340 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -340 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -370 2 0 {name=l7 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 20 -310 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {small load on the logic driving A} 110 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l9 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 20 -160 2 0 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -190 2 0 {name=l11 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -130 2 0 {name=l12 sig_type=std_logic lab=a_buf}
T {drives the 4u hv gate in under 1 ns} 110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l13 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 20 -60 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -90 2 0 {name=l15 sig_type=std_logic lab=a_buf}
C {lab_pin.sym} 20 -30 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {drives the 4u hv gate in under 1 ns} 110 -80 0 0 0.2 0.2 {}
T {CROSS-COUPLED SHIFTER (VDD)} 460 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -740 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -740 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -740 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -770 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -710 2 0 {name=l20 sig_type=std_logic lab=limit_inv}
T {long L caps the pull-up near 30 uA at sf_cold} 610 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -640 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -640 0 0 {name=l21 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 -640 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -670 2 0 {name=l23 sig_type=std_logic lab=limit_inv}
C {lab_pin.sym} 520 -610 2 0 {name=l24 sig_type=std_logic lab=latch_inv}
T {latch device, current set by M8} 610 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -500 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -500 0 0 {name=l25 sig_type=std_logic lab=a_buf}
C {lab_pin.sym} 520 -500 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -530 2 0 {name=l27 sig_type=std_logic lab=latch_inv}
C {lab_pin.sym} 520 -470 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {Vgs is only VDDD, so wide enough to sink 4x the M8 current at sf_cold} 610 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -740 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -740 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -740 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -770 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -710 2 0 {name=l32 sig_type=std_logic lab=limit}
T {long L caps the pull-up near 30 uA at sf_cold} 1110 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -640 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -640 0 0 {name=l33 sig_type=std_logic lab=latch_inv}
C {lab_pin.sym} 1020 -640 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -670 2 0 {name=l35 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1020 -610 2 0 {name=l36 sig_type=std_logic lab=latch}
T {latch device, current set by M10} 1110 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l37 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 1020 -500 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -530 2 0 {name=l39 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1020 -470 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {Vgs is only VDDD, so wide enough to sink 4x the M10 current at sf_cold} 1110 -520 0 0 0.2 0.2 {}
T {VDDD LOSS DETECTOR} 460 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=M11 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -240 0 0 {name=l41 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 520 -240 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -270 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -210 2 0 {name=l44 sig_type=std_logic lab=no_vddd}
T {very long L keeps the static current near 200 nA at sf_cold} 610 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -140 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -140 0 0 {name=l45 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 520 -140 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -170 2 0 {name=l47 sig_type=std_logic lab=no_vddd}
C {lab_pin.sym} 520 -110 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {outruns M11 by far even at VDDD 1.08 V} 610 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -140 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -140 0 0 {name=l49 sig_type=std_logic lab=no_vddd}
C {lab_pin.sym} 1020 -140 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -170 2 0 {name=l51 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1020 -110 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {full VDD gate drive beats M10 and resets the latch} 1110 -160 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS (VDD)} 1460 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -740 0 0 {name=M14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -740 0 0 {name=l53 sig_type=std_logic lab=latch_inv}
C {lab_pin.sym} 1520 -740 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -770 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -710 2 0 {name=l56 sig_type=std_logic lab=Y}
T {edges of a few ns into 100 fF at ss_hot} 1610 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -640 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -640 0 0 {name=l57 sig_type=std_logic lab=latch_inv}
C {lab_pin.sym} 1520 -640 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -670 2 0 {name=l59 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 -610 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {edges of a few ns into 100 fF at ss_hot} 1610 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -460 0 0 {name=M16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -460 0 0 {name=l61 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1520 -460 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -490 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -430 2 0 {name=l64 sig_type=std_logic lab=YB}
T {edges of a few ns into 100 fF at ss_hot} 1610 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -360 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -360 0 0 {name=l65 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1520 -360 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -390 2 0 {name=l67 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1520 -330 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {edges of a few ns into 100 fF at ss_hot} 1610 -380 0 0 0.2 0.2 {}
