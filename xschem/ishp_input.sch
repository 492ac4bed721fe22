v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VBNT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBPT}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VCN}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VCP}
C {iopin.sym} -400 360 0 0 {name=p10 lab=XT}
C {iopin.sym} -400 400 0 0 {name=p11 lab=XB}
C {iopin.sym} -400 440 0 0 {name=p12 lab=GP}
C {iopin.sym} -400 480 0 0 {name=p13 lab=GN}
C {ipin.sym} -400 520 0 0 {name=p14 lab=EB}
C {ipin.sym} -400 560 0 0 {name=p15 lab=EBB}
T {N PAIR} -40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {64 um2 for 1.2 mV sigma, moderate inversion at 5 uA} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MN2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=TR}
C {lab_pin.sym} 20 190 0 1 {name=l20 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 160 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {matched to XMN1} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNT l=8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 350 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {10 uA tail} 150 310 0 0 0.2 0.2 {}
T {P PAIR} 660 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP1 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l26 sig_type=std_logic lab=FB}
C {lab_pin.sym} 720 -30 0 1 {name=l27 sig_type=std_logic lab=SP}
C {lab_pin.sym} 720 30 0 1 {name=l28 sig_type=std_logic lab=BL}
C {lab_pin.sym} 720 0 0 1 {name=l29 sig_type=std_logic lab=SP}
T {wider than the N pair for similar gm} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=MP2 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l30 sig_type=std_logic lab=IN}
C {lab_pin.sym} 720 130 0 1 {name=l31 sig_type=std_logic lab=SP}
C {lab_pin.sym} 720 190 0 1 {name=l32 sig_type=std_logic lab=BR}
C {lab_pin.sym} 720 160 0 1 {name=l33 sig_type=std_logic lab=SP}
T {matched to XMP1} 850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 0 {name=MPT l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l34 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 720 290 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 350 0 1 {name=l36 sig_type=std_logic lab=SP}
C {lab_pin.sym} 720 320 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {10 uA tail} 850 310 0 0 0.2 0.2 {}
T {TOP MIRROR} 1360 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MM1 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l38 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l40 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1420 0 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {20 uA, low gm keeps its offset share small} 1550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MM2 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l42 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1420 130 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 190 0 1 {name=l44 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1420 160 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {matched to XMM1} 1550 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=MC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l46 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1420 290 0 1 {name=l47 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1420 350 0 1 {name=l48 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1420 320 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {cascode, 15 uA} 1550 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 480 0 0 {name=MC2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 0 {name=l50 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1420 450 0 1 {name=l51 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1420 510 0 1 {name=l52 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1420 480 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {cascode, 15 uA} 1550 470 0 0 0.2 0.2 {}
T {BOTTOM SINKS} 2060 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MS1 l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 -30 0 1 {name=l55 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2120 30 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {20 uA, 320 um2 for matching} 2250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MS2 l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 160 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 130 0 1 {name=l59 sig_type=std_logic lab=BR}
C {lab_pin.sym} 2120 190 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {matched to XMS1} 2250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=MK1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2120 290 0 1 {name=l63 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2120 350 0 1 {name=l64 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2120 320 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {cascode, 15 uA} 2250 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 480 0 0 {name=MK2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 480 0 0 {name=l66 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2120 450 0 1 {name=l67 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2120 510 0 1 {name=l68 sig_type=std_logic lab=BR}
C {lab_pin.sym} 2120 480 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {cascode, 15 uA} 2250 470 0 0 0.2 0.2 {}
T {POWER-DOWN} 2760 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPDX l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l70 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2820 -30 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 30 0 1 {name=l72 sig_type=std_logic lab=XT}
C {lab_pin.sym} 2820 0 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {weak switch, turns the mirror off slowly} 2950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 160 0 0 {name=MPDL l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 160 0 0 {name=l74 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2820 130 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 190 0 1 {name=l76 sig_type=std_logic lab=TL}
C {lab_pin.sym} 2820 160 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {weak switch} 2950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 320 0 0 {name=MPDR l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 320 0 0 {name=l78 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2820 290 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 350 0 1 {name=l80 sig_type=std_logic lab=TR}
C {lab_pin.sym} 2820 320 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {weak switch} 2950 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 480 0 0 {name=MNDX l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 480 0 0 {name=l82 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 2820 450 0 1 {name=l83 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2820 510 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {weak switch} 2950 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 640 0 0 {name=MNDL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 640 0 0 {name=l86 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 2820 610 0 1 {name=l87 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2820 670 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 640 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {weak switch} 2950 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MNDR l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 800 0 0 {name=l90 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 2820 770 0 1 {name=l91 sig_type=std_logic lab=BR}
C {lab_pin.sym} 2820 830 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 800 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {weak switch} 2950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 960 0 0 {name=MPDN l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 960 0 0 {name=l94 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2820 930 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 990 0 1 {name=l96 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2820 960 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {holds the N pair off at any input} 2950 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1120 0 0 {name=MNDP l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1120 0 0 {name=l98 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 2820 1090 0 1 {name=l99 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2820 1150 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1120 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {holds the P pair off at any input} 2950 1110 0 0 0.2 0.2 {}
