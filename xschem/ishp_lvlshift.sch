v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDDD}
C {iopin.sym} 560 0 0 1 {name=p2 lab=VDD}
C {iopin.sym} 60 620 0 1 {name=p3 lab=VSS}
C {ipin.sym} 20 150 0 0 {name=p4 lab=A}
C {opin.sym} 1350 115 0 0 {name=p5 lab=Y}
C {opin.sym} 1350 385 0 0 {name=p6 lab=YB}
T {INPUT INVERTERS (VDDD)} 60 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 270 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 250 150 0 0 {name=l3 sig_type=std_logic lab=a_inv}
T {twice the NMOS width
for a centred threshold} 190 40 0 0 0.2 0.2 {}
T {small load on the
logic driving A} 190 215 0 0 0.2 0.2 {}
T {drives the 4u hv gate
in under 1 ns} 415 118 0 0 0.2 0.2 {}
T {CROSS-COUPLED SHIFTER (VDD)} 680 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 60 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 200 0 1 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 440 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 60 0 1 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 200 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 440 0 1 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 440 0 1 {name=l6 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 710 240 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 240 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 125 0 1 {name=l9 sig_type=std_logic lab=limit_inv}
C {lab_pin.sym} 960 125 0 0 {name=l10 sig_type=std_logic lab=limit}
C {lab_pin.sym} 720 330 0 1 {name=l11 sig_type=std_logic lab=latch_inv}
C {lab_pin.sym} 960 330 0 0 {name=l12 sig_type=std_logic lab=latch}
C {lab_wire.sym} 540 440 0 0 {name=l13 sig_type=std_logic lab=a_buf}
T {long L caps the pull-up
near 30 uA at sf_cold} 490 40 0 0 0.2 0.2 {}
T {latch device,
current set by M8} 530 190 0 0 0.2 0.2 {}
T {Vgs is only VDDD, so wide
enough to sink 4x the M8
current at sf_cold} 490 455 0 0 0.2 0.2 {}
T {long L caps the pull-up
near 30 uA at sf_cold} 1050 40 0 0 0.2 0.2 {}
T {latch device,
current set by M10} 1030 190 0 0 0.2 0.2 {}
T {Vgs is only VDDD, so wide
enough to sink 4x the M10
current at sf_cold} 1010 455 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS (VDD)} 1120 -75 0 0 0.3 0.3 {}
T {edges of a few ns into 100 fF at ss_hot} 1120 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 60 0 0 {name=M14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 170 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 330 0 0 {name=M16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 440 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 220 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 280 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 115 0 0 {name=l16 sig_type=std_logic lab=latch_inv}
T {VDDD LOSS DETECTOR} 60 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=M11 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 520 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 460 0 0 {name=l18 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 490 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 440 0 1 {name=l19 sig_type=std_logic lab=latch}
C {lab_wire.sym} 250 460 0 0 {name=l20 sig_type=std_logic lab=no_vddd}
T {very long L keeps the static
current near 200 nA at sf_cold} 190 370 0 0 0.2 0.2 {}
T {outruns M11 by far
even at VDDD 1.08 V} 190 515 0 0 0.2 0.2 {}
T {full VDD gate drive beats
M10 and resets the latch} 420 545 0 0 0.2 0.2 {}
N 60 0 120 0 {lab=VDDD}
N 120 0 360 0 {lab=VDDD}
N 560 0 720 0 {lab=VDD}
N 720 0 960 0 {lab=VDD}
N 960 0 1240 0 {lab=VDD}
N 60 620 120 620 {lab=VSS}
N 120 620 400 620 {lab=VSS}
N 400 620 720 620 {lab=VSS}
N 720 620 960 620 {lab=VSS}
N 960 620 1240 620 {lab=VSS}
N 120 80 130 80 {lab=VDDD}
N 130 80 130 50 {lab=VDDD}
N 130 50 120 50 {lab=VDDD}
N 120 220 130 220 {lab=VSS}
N 130 220 130 250 {lab=VSS}
N 130 250 120 250 {lab=VSS}
N 120 50 120 0 {lab=VDDD}
N 120 250 120 270 {lab=VSS}
N 120 110 120 150 {lab=a_inv}
N 120 150 120 190 {lab=a_inv}
N 80 80 80 150 {lab=A}
N 80 150 80 220 {lab=A}
N 360 80 370 80 {lab=VDDD}
N 370 80 370 50 {lab=VDDD}
N 370 50 360 50 {lab=VDDD}
N 360 220 370 220 {lab=VSS}
N 370 220 370 250 {lab=VSS}
N 370 250 360 250 {lab=VSS}
N 360 50 360 0 {lab=VDDD}
N 360 250 360 270 {lab=VSS}
N 360 110 360 150 {lab=a_buf}
N 360 150 360 190 {lab=a_buf}
N 320 80 320 150 {lab=a_inv}
N 320 150 320 220 {lab=a_inv}
N 20 150 80 150 {lab=A}
N 120 150 250 150 {lab=a_inv}
N 250 150 320 150 {lab=a_inv}
N 720 60 730 60 {lab=VDD}
N 730 60 730 30 {lab=VDD}
N 730 30 720 30 {lab=VDD}
N 960 60 950 60 {lab=VDD}
N 950 60 950 30 {lab=VDD}
N 950 30 960 30 {lab=VDD}
N 720 440 730 440 {lab=VSS}
N 730 440 730 470 {lab=VSS}
N 730 470 720 470 {lab=VSS}
N 960 440 950 440 {lab=VSS}
N 950 440 950 470 {lab=VSS}
N 950 470 960 470 {lab=VSS}
N 720 200 710 200 {lab=VDD}
N 710 200 710 240 {lab=VDD}
N 960 200 970 200 {lab=VDD}
N 970 200 970 240 {lab=VDD}
N 720 30 720 0 {lab=VDD}
N 960 30 960 0 {lab=VDD}
N 720 470 720 620 {lab=VSS}
N 960 470 960 620 {lab=VSS}
N 720 90 720 125 {lab=limit_inv}
N 720 125 720 170 {lab=limit_inv}
N 960 90 960 125 {lab=limit}
N 960 125 960 170 {lab=limit}
N 720 230 720 290 {lab=latch_inv}
N 720 290 720 330 {lab=latch_inv}
N 720 330 720 410 {lab=latch_inv}
N 960 230 960 290 {lab=latch}
N 960 290 960 330 {lab=latch}
N 960 330 960 385 {lab=latch}
N 960 385 960 410 {lab=latch}
N 760 200 780 200 {lab=latch}
N 780 200 960 290 {lab=latch}
N 920 200 900 200 {lab=latch_inv}
N 900 200 720 290 {lab=latch_inv}
N 360 150 480 150 {lab=a_buf}
N 480 150 480 440 {lab=a_buf}
N 480 440 540 440 {lab=a_buf}
N 540 440 680 440 {lab=a_buf}
N 1240 60 1250 60 {lab=VDD}
N 1250 60 1250 30 {lab=VDD}
N 1250 30 1240 30 {lab=VDD}
N 1240 330 1250 330 {lab=VDD}
N 1250 330 1250 300 {lab=VDD}
N 1250 300 1240 300 {lab=VDD}
N 1240 170 1250 170 {lab=VSS}
N 1250 170 1250 200 {lab=VSS}
N 1250 200 1240 200 {lab=VSS}
N 1240 440 1250 440 {lab=VSS}
N 1250 440 1250 470 {lab=VSS}
N 1250 470 1240 470 {lab=VSS}
N 1240 30 1240 0 {lab=VDD}
N 1240 200 1240 220 {lab=VSS}
N 1240 300 1240 280 {lab=VDD}
N 1240 470 1240 620 {lab=VSS}
N 1240 90 1240 115 {lab=Y}
N 1240 115 1240 140 {lab=Y}
N 1240 115 1350 115 {lab=Y}
N 1240 360 1240 385 {lab=YB}
N 1240 385 1240 410 {lab=YB}
N 1240 385 1350 385 {lab=YB}
N 1200 60 1200 115 {lab=latch_inv}
N 1200 115 1200 170 {lab=latch_inv}
N 1200 330 1200 385 {lab=latch}
N 1200 385 1200 440 {lab=latch}
N 960 385 1200 385 {lab=latch}
N 120 400 130 400 {lab=VDD}
N 130 400 130 370 {lab=VDD}
N 130 370 120 370 {lab=VDD}
N 120 520 130 520 {lab=VSS}
N 130 520 130 550 {lab=VSS}
N 130 550 120 550 {lab=VSS}
N 120 370 120 350 {lab=VDD}
N 120 550 120 620 {lab=VSS}
N 120 430 120 460 {lab=no_vddd}
N 120 460 120 490 {lab=no_vddd}
N 80 400 80 460 {lab=VDDD}
N 80 460 80 520 {lab=VDDD}
N 400 490 410 490 {lab=VSS}
N 410 490 410 520 {lab=VSS}
N 410 520 400 520 {lab=VSS}
N 400 520 400 620 {lab=VSS}
N 400 460 400 440 {lab=latch}
N 120 460 250 460 {lab=no_vddd}
N 250 460 340 460 {lab=no_vddd}
N 340 460 340 490 {lab=no_vddd}
N 340 490 360 490 {lab=no_vddd}
