v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=XT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=XB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=GP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=GN}
C {ipin.sym} -400 320 0 0 {name=p9 lab=DRV}
C {ipin.sym} -400 360 0 0 {name=p10 lab=DRVB}
C {ipin.sym} -400 400 0 0 {name=p11 lab=EB}
C {ipin.sym} -400 440 0 0 {name=p12 lab=EBB}
T {VFN STACK} -40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSP l=4u w=19u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {5 uA stack current} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MRAN l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l15 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 20 130 0 1 {name=l16 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {replica of XMAN at two thirds of its width} 150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MRN l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l19 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {replica of the output NMOS, ratio 12} 150 310 0 0 0.2 0.2 {}
T {VFP STACK} 660 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MRP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=PS}
C {lab_pin.sym} 720 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 30 0 1 {name=l25 sig_type=std_logic lab=PS}
C {lab_pin.sym} 720 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {replica of the output PMOS, ratio 12} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=MRAP l=1u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l27 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 720 130 0 1 {name=l28 sig_type=std_logic lab=PS}
C {lab_pin.sym} 720 190 0 1 {name=l29 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 720 160 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {replica of XMAP at two thirds of its width, both wells on VDD} 850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=MSN l=8u w=9.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 290 0 1 {name=l32 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 720 350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {5 uA stack current} 850 310 0 0 0.2 0.2 {}
T {FLOATING CURRENT SOURCE} 1360 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MFP l=1u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 1420 -30 0 1 {name=l36 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1420 30 0 1 {name=l37 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1420 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {copy of XMAP, mirrors the right branch} 1550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=MFN l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l39 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 1420 130 0 1 {name=l40 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1420 190 0 1 {name=l41 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1420 160 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {copy of XMAN} 1550 150 0 0 0.2 0.2 {}
T {FLOATING CLASS-AB PAIR} 2060 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MAP l=1u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l43 sig_type=std_logic lab=FPG}
C {lab_pin.sym} 2120 -30 0 1 {name=l44 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2120 30 0 1 {name=l45 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2120 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {7.5 uA, same L as the output devices} 2250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MAN l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 160 0 0 {name=l47 sig_type=std_logic lab=FNG}
C {lab_pin.sym} 2120 130 0 1 {name=l48 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2120 190 0 1 {name=l49 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2120 160 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {7.5 uA, same L as the output devices} 2250 150 0 0 0.2 0.2 {}
T {GATE SWITCHES} 2760 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MTPN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l51 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2820 -30 0 1 {name=l52 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 2820 30 0 1 {name=l53 sig_type=std_logic lab=FPG}
C {lab_pin.sym} 2820 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {minimum transmission gate} 2950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 160 0 0 {name=MTPP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 160 0 0 {name=l55 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 2820 130 0 1 {name=l56 sig_type=std_logic lab=FPG}
C {lab_pin.sym} 2820 190 0 1 {name=l57 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 2820 160 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {minimum transmission gate} 2950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MTNN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 320 0 0 {name=l59 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2820 290 0 1 {name=l60 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 2820 350 0 1 {name=l61 sig_type=std_logic lab=FNG}
C {lab_pin.sym} 2820 320 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {minimum transmission gate} 2950 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 480 0 0 {name=MTNP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 480 0 0 {name=l63 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 2820 450 0 1 {name=l64 sig_type=std_logic lab=FNG}
C {lab_pin.sym} 2820 510 0 1 {name=l65 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 2820 480 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {minimum transmission gate} 2950 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 640 0 0 {name=MOFP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 640 0 0 {name=l67 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2820 610 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 670 0 1 {name=l69 sig_type=std_logic lab=FPG}
C {lab_pin.sym} 2820 640 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {turns XMAP off while disabled} 2950 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MOFN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 800 0 0 {name=l71 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 2820 770 0 1 {name=l72 sig_type=std_logic lab=FNG}
C {lab_pin.sym} 2820 830 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 800 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {turns XMAN off while disabled} 2950 790 0 0 0.2 0.2 {}
T {POWER-DOWN} 3460 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MPDF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l75 sig_type=std_logic lab=EB}
C {lab_pin.sym} 3520 -30 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 30 0 1 {name=l77 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 3520 0 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {minimum switch} 3650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 160 0 0 {name=MPDS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 160 0 0 {name=l79 sig_type=std_logic lab=EB}
C {lab_pin.sym} 3520 130 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 190 0 1 {name=l81 sig_type=std_logic lab=PS}
C {lab_pin.sym} 3520 160 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {minimum switch} 3650 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 320 0 0 {name=MNDF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 320 0 0 {name=l83 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 3520 290 0 1 {name=l84 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 3520 350 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 320 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {minimum switch} 3650 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 480 0 0 {name=MNDS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 480 0 0 {name=l87 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 3520 450 0 1 {name=l88 sig_type=std_logic lab=NS}
C {lab_pin.sym} 3520 510 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 480 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {minimum switch} 3650 470 0 0 0.2 0.2 {}
