v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDDO}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSSO}
C {iopin.sym} -400 160 0 0 {name=p5 lab=GP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=GN}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUT}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ED}
C {ipin.sym} -400 320 0 0 {name=p9 lab=EDB}
C {ipin.sym} -400 360 0 0 {name=p10 lab=BG}
C {opin.sym} -400 400 0 0 {name=p11 lab=DRV}
C {opin.sym} -400 440 0 0 {name=p12 lab=DRVB}
T {OUTPUT DEVICES} -40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=VDDO}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=VDDO}
T {60 uA at gm/Id 9.5, 12 times XMRP} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MN l=1u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l17 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 130 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=VSSO}
C {lab_pin.sym} 20 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {60 uA at gm/Id 9, 12 times XMRN} 150 150 0 0 0.2 0.2 {}
T {MILLER BRANCHES} 660 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RZP w=1e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l21 sig_type=std_logic lab=GP}
C {lab_pin.sym} 700 30 0 1 {name=l22 sig_type=std_logic lab=CP}
T {3.4 kOhm, above 1/gm of XMP at Iq minus 30 percent} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 160 0 0 {name=CCP model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 130 0 1 {name=l23 sig_type=std_logic lab=CP}
C {lab_pin.sym} 700 190 0 1 {name=l24 sig_type=std_logic lab=OUT}
T {5 pF, half of the 2 MHz GBW budget} 850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 320 0 0 {name=RZN w=1e-6 l=13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 290 0 1 {name=l25 sig_type=std_logic lab=GN}
C {lab_pin.sym} 700 350 0 1 {name=l26 sig_type=std_logic lab=CN}
T {3.4 kOhm, above 1/gm of XMN at Iq minus 30 percent} 850 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 480 0 0 {name=CCN model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 450 0 1 {name=l27 sig_type=std_logic lab=CN}
C {lab_pin.sym} 700 510 0 1 {name=l28 sig_type=std_logic lab=OUT}
T {5 pF} 850 470 0 0 0.2 0.2 {}
T {CLAMPS} 1360 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MCP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 sig_type=std_logic lab=VDDO}
C {lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VDDO}
T {holds GP at VDDO while disabled} 1550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l33 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 1420 130 0 1 {name=l34 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1420 190 0 1 {name=l35 sig_type=std_logic lab=VSSO}
C {lab_pin.sym} 1420 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {holds GN at VSSO while disabled} 1550 150 0 0 0.2 0.2 {}
T {DRIVE ENABLE} 2060 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MGP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l37 sig_type=std_logic lab=BG}
C {lab_pin.sym} 2120 -30 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l39 sig_type=std_logic lab=BGB}
C {lab_pin.sym} 2120 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {minimum inverter} 2250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MGN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 160 0 0 {name=l41 sig_type=std_logic lab=BG}
C {lab_pin.sym} 2120 130 0 1 {name=l42 sig_type=std_logic lab=BGB}
C {lab_pin.sym} 2120 190 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {minimum inverter} 2250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=MR1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l45 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 2120 290 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 350 0 1 {name=l47 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2120 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {NOR pull-up, doubled for the series stack} 2250 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 480 0 0 {name=MR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 480 0 0 {name=l49 sig_type=std_logic lab=BGB}
C {lab_pin.sym} 2120 450 0 1 {name=l50 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2120 510 0 1 {name=l51 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2120 480 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {NOR pull-up, doubled for the series stack} 2250 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 640 0 0 {name=MR3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 640 0 0 {name=l53 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 2120 610 0 1 {name=l54 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2120 670 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 640 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {minimum} 2250 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MR4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 800 0 0 {name=l57 sig_type=std_logic lab=BGB}
C {lab_pin.sym} 2120 770 0 1 {name=l58 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2120 830 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum} 2250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 960 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 960 0 0 {name=l61 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2120 930 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 990 0 1 {name=l63 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 2120 960 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {drives the clamp and switch gates} 2250 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1120 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1120 0 0 {name=l65 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2120 1090 0 1 {name=l66 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 2120 1150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1120 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {drives the clamp and switch gates} 2250 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1280 0 0 {name=MR5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1280 0 0 {name=l69 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 2120 1250 0 1 {name=l70 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2120 1310 0 1 {name=l71 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2120 1280 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {holds the NOR's inner node while ED is low} 2250 1270 0 0 0.2 0.2 {}
