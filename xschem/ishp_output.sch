v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 540 0 1 {name=p2 lab=VSS}
C {iopin.sym} 920 0 0 0 {name=p3 lab=VDDO}
C {iopin.sym} 920 540 0 0 {name=p4 lab=VSSO}
C {iopin.sym} -40 180 0 1 {name=p5 lab=GP}
C {iopin.sym} -40 360 0 1 {name=p6 lab=GN}
C {opin.sym} 920 270 0 0 {name=p7 lab=OUT}
C {ipin.sym} -60 80 0 0 {name=p8 lab=ED}
C {ipin.sym} -60 120 0 0 {name=p9 lab=EDB}
C {ipin.sym} -60 270 0 0 {name=p10 lab=BG}
C {opin.sym} 920 440 0 0 {name=p11 lab=DRV}
C {opin.sym} 920 480 0 0 {name=p12 lab=DRVB}
N -40 0 460 0 {lab=VDD}
N -40 540 460 540 {lab=VSS}
N 510 0 920 0 {lab=VDDO}
N 510 540 920 540 {lab=VSSO}
T {DRIVE ENABLE} -60 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MGP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 80 20 50 {lab=VDD}
N 20 50 20 0 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MGN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 460 20 490 {lab=VSS}
N 20 490 20 540 {lab=VSS}
N -20 80 -20 270 {lab=BG}
N -20 270 -20 460 {lab=BG}
N -60 270 -20 270 {lab=BG}
N 20 110 20 270 {lab=BGB}
N 20 270 20 430 {lab=BGB}
N 20 270 110 270 {lab=BGB}
C {lab_wire.sym} 60 270 0 0 {name=l1 sig_type=std_logic lab=BGB}
T {minimum
inverter} 30 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 130 80 0 0 {name=MR1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 150 80 150 50 {lab=VDD}
N 150 50 150 0 {lab=VDD}
C {lab_pin.sym} 110 80 0 0 {name=l2 sig_type=std_logic lab=EDB}
N 150 110 150 175 {lab=NR}
C {sg13g2_pr/sg13_hv_pmos.sym} 130 270 0 0 {name=MR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 150 175 150 240 {lab=NR}
N 150 270 200 270 {lab=VDD}
C {lab_pin.sym} 200 270 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 150 300 150 365 {lab=DRV}
T {NOR pull-up, doubled
for the series stack} 230 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 460 0 0 {name=MR3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 150 365 150 430 {lab=DRV}
N 150 460 150 490 {lab=VSS}
N 150 490 150 540 {lab=VSS}
C {lab_pin.sym} 110 460 0 0 {name=l4 sig_type=std_logic lab=EDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 230 0 0 {name=MR5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 150 175 280 175 {lab=NR}
N 280 175 280 200 {lab=NR}
C {lab_wire.sym} 220 175 0 0 {name=l5 sig_type=std_logic lab=NR}
C {lab_pin.sym} 240 230 0 0 {name=l6 sig_type=std_logic lab=EDB}
N 280 230 330 230 {lab=VSS}
C {lab_pin.sym} 330 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 280 260 280 365 {lab=DRV}
T {holds the NOR's
inner node while
ED is low} 290 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 460 0 0 {name=MR4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 365 280 430 {lab=DRV}
N 280 460 280 490 {lab=VSS}
N 280 490 280 540 {lab=VSS}
C {lab_pin.sym} 240 460 0 0 {name=l8 sig_type=std_logic lab=BGB}
T {minimum} 160 496 0 0 0.2 0.2 {}
T {minimum} 290 496 0 0 0.2 0.2 {}
N 150 365 280 365 {lab=DRV}
N 280 365 380 365 {lab=DRV}
C {lab_wire.sym} 340 365 0 0 {name=l9 sig_type=std_logic lab=DRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 80 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 80 420 50 {lab=VDD}
N 420 50 420 0 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 460 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 460 420 490 {lab=VSS}
N 420 490 420 540 {lab=VSS}
N 380 80 380 365 {lab=DRV}
N 380 365 380 460 {lab=DRV}
N 420 110 420 270 {lab=DRVB}
N 420 270 420 430 {lab=DRVB}
N 420 270 460 270 {lab=DRVB}
C {lab_pin.sym} 460 270 0 1 {name=l10 sig_type=std_logic lab=DRVB}
T {drives the clamp
and switch gates} 430 285 0 0 0.2 0.2 {}
T {CLAMPS} 510 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 80 0 0 {name=MCP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 570 80 570 50 {lab=VDDO}
N 570 50 570 0 {lab=VDDO}
C {lab_pin.sym} 530 80 0 0 {name=l11 sig_type=std_logic lab=DRV}
N 570 110 570 120 {lab=GP}
T {holds GP at VDDO while disabled} 580 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 460 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 570 490 570 540 {lab=VSSO}
N 570 460 620 460 {lab=VSS}
C {lab_pin.sym} 620 460 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 460 0 0 {name=l13 sig_type=std_logic lab=DRVB}
N 570 430 570 420 {lab=GN}
T {holds GN at VSSO while disabled} 580 505 0 0 0.2 0.2 {}
T {MILLER
BRANCHES} 610 -85 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 650 150 0 0 {name=RZP w=1e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.43k}
C {sg13g2_pr/cap_cmim.sym} 650 240 0 0 {name=CCP model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
N 650 180 650 210 {lab=CP}
C {lab_pin.sym} 650 195 0 0 {name=l14 sig_type=std_logic lab=CP}
T {3.4 kOhm, above 1/gm
of XMP at Iq minus
30 percent} 580 135 0 1 0.2 0.2 {}
T {5 pF, half of the
2 MHz GBW budget} 580 210 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 300 2 1 {name=CCN model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 650 390 2 1 {name=RZN w=1e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.43k}
N 650 330 650 360 {lab=CN}
C {lab_pin.sym} 650 345 0 0 {name=l15 sig_type=std_logic lab=CN}
T {5 pF} 580 310 0 1 0.2 0.2 {}
T {3.4 kOhm, above 1/gm
of XMN at Iq minus
30 percent} 580 365 0 1 0.2 0.2 {}
T {OUTPUT DEVICES} 760 -60 0 0 0.4 0.4 {}
N 520 120 570 120 {lab=GP}
N 570 120 650 120 {lab=GP}
N 650 120 760 120 {lab=GP}
C {lab_pin.sym} 520 120 0 0 {name=l16 sig_type=std_logic lab=GP}
N 520 420 570 420 {lab=GN}
N 570 420 650 420 {lab=GN}
N 650 420 760 420 {lab=GN}
C {lab_pin.sym} 520 420 0 0 {name=l17 sig_type=std_logic lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 120 0 0 {name=MP l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 120 800 90 {lab=VDDO}
N 800 90 800 0 {lab=VDDO}
T {60 uA at gm/Id 9.5,
12 times XMRP} 810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 420 0 0 {name=MN l=1u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 450 800 540 {lab=VSSO}
N 800 420 850 420 {lab=VSS}
C {lab_pin.sym} 850 420 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {60 uA at gm/Id 9,
12 times XMRN} 810 345 0 0 0.2 0.2 {}
N 800 150 800 270 {lab=OUT}
N 800 270 800 390 {lab=OUT}
N 650 270 800 270 {lab=OUT}
N 800 270 920 270 {lab=OUT}
