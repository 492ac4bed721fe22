v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=EBB}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBNT}
C {opin.sym} -400 280 0 0 {name=p8 lab=VBPT}
C {opin.sym} -400 320 0 0 {name=p9 lab=VBN}
C {opin.sym} -400 360 0 0 {name=p10 lab=VBP}
C {opin.sym} -400 400 0 0 {name=p11 lab=VCN}
C {opin.sym} -400 440 0 0 {name=p12 lab=VCP}
C {opin.sym} -400 480 0 0 {name=p13 lab=BG}
C {opin.sym} -400 520 0 0 {name=p14 lab=BIAS_OK}
T {REFERENCE} -40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=8u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=NMIR}
C {lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {10 uA reference diode, L as every NMOS source} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l19 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 20 130 0 1 {name=l20 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {gives the bench source a path in power-down} 150 150 0 0 0.2 0.2 {}
T {NMOS MIRRORS} 660 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MB1 l=8u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=NMIR}
C {lab_pin.sym} 720 -30 0 1 {name=l24 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 720 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {10 uA into the PMOS master diode} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=MB2 l=8u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l27 sig_type=std_logic lab=NMIR}
C {lab_pin.sym} 720 130 0 1 {name=l28 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 720 190 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {5 uA into the PMOS cascode diode} 850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=MB3 l=8u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l31 sig_type=std_logic lab=NMIR}
C {lab_pin.sym} 720 290 0 1 {name=l32 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 720 350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {5 uA into the class-AB source diode} 850 310 0 0 0.2 0.2 {}
T {PMOS DIODES} 1360 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 1420 -30 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l37 sig_type=std_logic lab=PC1}
C {lab_pin.sym} 1420 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {master and tail diode, 0.25 uA/um as the P tail} 1550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MP2 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l39 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1420 130 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 190 0 1 {name=l41 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1420 160 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {weak diode puts VCP about 1.4 V below VDD} 1550 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=MP3 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 290 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 350 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 320 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {same density as the class-AB stack source} 1550 310 0 0 0.2 0.2 {}
T {PMOS SOURCES} 2060 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP4 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l47 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 2120 -30 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l49 sig_type=std_logic lab=PC4}
C {lab_pin.sym} 2120 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {5 uA into the tail diode} 2250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=MP5 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 160 0 0 {name=l51 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 2120 130 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 190 0 1 {name=l53 sig_type=std_logic lab=PC5}
C {lab_pin.sym} 2120 160 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {5 uA into the cascoded sink reference} 2250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=MP6 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l55 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 2120 290 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 350 0 1 {name=l57 sig_type=std_logic lab=PC6}
C {lab_pin.sym} 2120 320 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {5 uA into the NMOS cascode diode} 2250 310 0 0 0.2 0.2 {}
T {NMOS REFERENCES} 2760 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MN4 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l59 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 2820 -30 0 1 {name=l60 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 2820 30 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {plain diode for the N tail, same density} 2950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 160 0 0 {name=MN5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 160 0 0 {name=l63 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2820 130 0 1 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2820 190 0 1 {name=l65 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 2820 160 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {cascode copies the summing sinks' drain voltage} 2950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MN6 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 320 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2820 290 0 1 {name=l68 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 2820 350 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 320 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {quarter of a summing sink at 5 uA} 2950 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 480 0 0 {name=MN7 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 480 0 0 {name=l71 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2820 450 0 1 {name=l72 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2820 510 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {weak diode leaves about 0.3 V across the sinks} 2950 470 0 0 0.2 0.2 {}
T {POWER-DOWN} 3460 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l75 sig_type=std_logic lab=EB}
C {lab_pin.sym} 3520 -30 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 30 0 1 {name=l77 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 3520 0 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {minimum switch} 3650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 160 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 160 0 0 {name=l79 sig_type=std_logic lab=EB}
C {lab_pin.sym} 3520 130 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 190 0 1 {name=l81 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3520 160 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {minimum switch} 3650 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 320 0 0 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 320 0 0 {name=l83 sig_type=std_logic lab=EB}
C {lab_pin.sym} 3520 290 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 350 0 1 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3520 320 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {minimum switch} 3650 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 480 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 480 0 0 {name=l87 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 3520 450 0 1 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3520 510 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 480 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {minimum switch} 3650 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 640 0 0 {name=MND2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 640 0 0 {name=l91 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 3520 610 0 1 {name=l92 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3520 670 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 640 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {minimum switch} 3650 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 800 0 0 {name=MND3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 800 0 0 {name=l95 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 3520 770 0 1 {name=l96 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 3520 830 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 800 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {minimum switch} 3650 790 0 0 0.2 0.2 {}
T {BIAS-GOOD DETECTOR} 4160 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MCP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 0 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 -30 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 30 0 1 {name=l101 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4220 0 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {0.5 to 1.8 uA over corners, trips at 2 to 7 uA of IBIAS} 4350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 160 0 0 {name=MCN l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 160 0 0 {name=l103 sig_type=std_logic lab=NMIR}
C {lab_pin.sym} 4220 130 0 1 {name=l104 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4220 190 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 160 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {a quarter of IBIAS against the long PMOS} 4350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 320 0 0 {name=MGP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 320 0 0 {name=l107 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4220 290 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 350 0 1 {name=l109 sig_type=std_logic lab=BG}
C {lab_pin.sym} 4220 320 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {minimum inverter} 4350 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 480 0 0 {name=MGN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 480 0 0 {name=l111 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4220 450 0 1 {name=l112 sig_type=std_logic lab=BG}
C {lab_pin.sym} 4220 510 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 480 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {minimum inverter} 4350 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 640 0 0 {name=MOK l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 640 0 0 {name=l115 sig_type=std_logic lab=BG}
C {lab_pin.sym} 4220 610 0 1 {name=l116 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 4220 670 0 1 {name=l117 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 4220 640 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {passes VDDD only while BG is high} 4350 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 800 0 0 {name=MOKD l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 800 0 0 {name=l119 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 4220 770 0 1 {name=l120 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 4220 830 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 800 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {weak pull-down, 0.1 uA from VDDD} 4350 790 0 0 0.2 0.2 {}
T {NMOS CASCODES} 4860 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4900 0 0 0 {name=RBN w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 -30 0 1 {name=l123 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4900 30 0 1 {name=l124 sig_type=std_logic lab=NMIR}
T {20 kOhm, puts 0.2 V across each NMOS mirror device} 5050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 160 0 0 {name=MB0C l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 160 0 0 {name=l125 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4920 130 0 1 {name=l126 sig_type=std_logic lab=NMIR}
C {lab_pin.sym} 4920 190 0 1 {name=l127 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 4920 160 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {same density as XMB0} 5050 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 320 0 0 {name=MB1C l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 320 0 0 {name=l129 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4920 290 0 1 {name=l130 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 4920 350 0 1 {name=l131 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 4920 320 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {same density as XMB0} 5050 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 480 0 0 {name=MB2C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 480 0 0 {name=l133 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4920 450 0 1 {name=l134 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4920 510 0 1 {name=l135 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 4920 480 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {same density as XMB0} 5050 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 640 0 0 {name=MB3C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 640 0 0 {name=l137 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4920 610 0 1 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4920 670 0 1 {name=l139 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 4920 640 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {same density as XMB0} 5050 630 0 0 0.2 0.2 {}
T {PMOS CASCODES} 5560 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=RBP w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -30 0 1 {name=l141 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 5600 30 0 1 {name=l142 sig_type=std_logic lab=PCAS}
T {20 kOhm, puts 0.2 V across each PMOS mirror device} 5750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 160 0 0 {name=MP1C l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 160 0 0 {name=l143 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 5620 130 0 1 {name=l144 sig_type=std_logic lab=PC1}
C {lab_pin.sym} 5620 190 0 1 {name=l145 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 5620 160 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {same density as XMP1} 5750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 320 0 0 {name=MP4C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 320 0 0 {name=l147 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 5620 290 0 1 {name=l148 sig_type=std_logic lab=PC4}
C {lab_pin.sym} 5620 350 0 1 {name=l149 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 5620 320 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {same density as XMP1} 5750 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 480 0 0 {name=MP5C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 480 0 0 {name=l151 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 5620 450 0 1 {name=l152 sig_type=std_logic lab=PC5}
C {lab_pin.sym} 5620 510 0 1 {name=l153 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5620 480 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {same density as XMP1} 5750 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 640 0 0 {name=MP6C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 640 0 0 {name=l155 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 5620 610 0 1 {name=l156 sig_type=std_logic lab=PC6}
C {lab_pin.sym} 5620 670 0 1 {name=l157 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 5620 640 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {same density as XMP1} 5750 630 0 0 0.2 0.2 {}
T {POWER-DOWN OF CASCODES} 6260 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=MND4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 0 0 0 {name=l159 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 6320 -30 0 1 {name=l160 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 6320 30 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 0 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {minimum switch} 6450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 160 0 0 {name=MND5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 160 0 0 {name=l163 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 6320 130 0 1 {name=l164 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 6320 190 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 160 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {minimum switch} 6450 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 320 0 0 {name=MND6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 320 0 0 {name=l167 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 6320 290 0 1 {name=l168 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 6320 350 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 320 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {minimum switch} 6450 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 480 0 0 {name=MND7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 480 0 0 {name=l171 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 6320 450 0 1 {name=l172 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 6320 510 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 480 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {minimum switch} 6450 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 640 0 0 {name=MPD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 640 0 0 {name=l175 sig_type=std_logic lab=EB}
C {lab_pin.sym} 6320 610 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 670 0 1 {name=l177 sig_type=std_logic lab=PC4}
C {lab_pin.sym} 6320 640 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {minimum switch} 6450 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 800 0 0 {name=MPD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 800 0 0 {name=l179 sig_type=std_logic lab=EB}
C {lab_pin.sym} 6320 770 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 830 0 1 {name=l181 sig_type=std_logic lab=PC5}
C {lab_pin.sym} 6320 800 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {minimum switch} 6450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 960 0 0 {name=MPD6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 960 0 0 {name=l183 sig_type=std_logic lab=EB}
C {lab_pin.sym} 6320 930 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 990 0 1 {name=l185 sig_type=std_logic lab=PC6}
C {lab_pin.sym} 6320 960 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {minimum switch} 6450 950 0 0 0.2 0.2 {}
