v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 940 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 340 0 0 {name=p3 lab=VBN}
C {ipin.sym} -60 180 0 0 {name=p4 lab=VBP}
C {iopin.sym} 980 180 0 0 {name=p5 lab=XT}
C {iopin.sym} 980 240 0 0 {name=p6 lab=XB}
C {iopin.sym} 980 840 0 0 {name=p7 lab=GP}
C {iopin.sym} 980 900 0 0 {name=p8 lab=GN}
C {ipin.sym} -60 610 0 0 {name=p9 lab=DRV}
C {ipin.sym} -60 670 0 0 {name=p10 lab=DRVB}
C {ipin.sym} -60 80 0 0 {name=p11 lab=EB}
C {ipin.sym} -60 240 0 0 {name=p12 lab=EBB}
N -40 0 980 0 {lab=VDD}
N -40 410 980 410 {lab=VSS}
C {lab_pin.sym} -40 410 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -40 530 980 530 {lab=VDD}
C {lab_pin.sym} -40 530 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -40 940 980 940 {lab=VSS}
T {VFP STACK} 110 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 80 0 0 {name=MRP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 170 50 170 0 {lab=VDD}
N 170 80 170 50 {lab=VDD}
N 130 80 130 145 {lab=PS}
N 130 145 170 145 {lab=PS}
N 170 110 170 145 {lab=PS}
T {output PMOS replica, 1:12} 180 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 210 0 0 {name=MRAP l=1u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 170 145 170 180 {lab=PS}
N 170 210 220 210 {lab=VDD}
C {lab_pin.sym} 220 210 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 130 210 130 275 {lab=VFP}
N 130 275 170 275 {lab=VFP}
N 170 240 170 275 {lab=VFP}
T {two-thirds replica
of XMAP, both
wells on VDD} 110 190 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 340 0 0 {name=MSN l=8u w=9.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 170 275 170 310 {lab=VFP}
N 170 370 170 410 {lab=VSS}
N 170 340 170 370 {lab=VSS}
N -60 340 130 340 {lab=VBN}
T {5 uA stack current} 260 330 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MPDS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 50 20 0 {lab=VDD}
N 20 80 20 50 {lab=VDD}
N -60 80 -20 80 {lab=EB}
N 20 110 20 145 {lab=PS}
N 20 145 130 145 {lab=PS}
C {lab_wire.sym} 80 145 0 0 {name=l4 sig_type=std_logic lab=PS}
T {minimum switch} 30 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 80 0 0 {name=MPDF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 330 50 330 0 {lab=VDD}
N 330 80 330 50 {lab=VDD}
C {lab_pin.sym} 290 80 0 0 {name=l5 sig_type=std_logic lab=EB}
T {minimum power-down
switch} 340 116 0 0 0.2 0.2 {}
N 170 275 330 275 {lab=VFP}
C {lab_wire.sym} 310 275 0 0 {name=l6 sig_type=std_logic lab=VFP}
N 330 110 330 210 {lab=VFP}
N 330 210 330 275 {lab=VFP}
T {FLOATING CURRENT SOURCE} 350 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 370 210 0 0 {name=MFP l=1u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 330 210 350 210 {lab=VFP}
N 390 210 440 210 {lab=VDD}
C {lab_pin.sym} 440 210 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 210 0 1 {name=MFN l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 210 550 210 {lab=VSS}
C {lab_pin.sym} 550 210 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 390 180 495 180 {lab=XT}
N 495 180 600 180 {lab=XT}
C {lab_wire.sym} 495 180 0 0 {name=l9 sig_type=std_logic lab=XT}
N 390 240 495 240 {lab=XB}
N 495 240 600 240 {lab=XB}
C {lab_wire.sym} 495 240 2 0 {name=l10 sig_type=std_logic lab=XB}
T {copy of XMAP, mirrors
the right branch} 360 260 0 0 0.2 0.2 {}
T {copy of XMAN} 640 260 0 1 0.2 0.2 {}
N 640 210 660 210 {lab=VFN}
T {VFN STACK} 730 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 770 80 0 0 {name=MSP l=4u w=19u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 790 50 790 0 {lab=VDD}
N 790 80 790 50 {lab=VDD}
C {lab_pin.sym} 750 80 0 0 {name=l11 sig_type=std_logic lab=VBP}
N 790 110 790 145 {lab=VFN}
T {5 uA stack current} 800 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 210 0 0 {name=MRAN l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 790 145 790 180 {lab=VFN}
N 750 210 750 145 {lab=VFN}
N 750 145 790 145 {lab=VFN}
N 790 210 840 210 {lab=VSS}
C {lab_pin.sym} 840 210 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 790 240 790 275 {lab=NS}
T {two-thirds
replica
of XMAN} 895 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 340 0 0 {name=MRN l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 790 275 790 310 {lab=NS}
N 750 340 750 275 {lab=NS}
N 750 275 790 275 {lab=NS}
N 790 370 790 410 {lab=VSS}
N 790 340 790 370 {lab=VSS}
T {output NMOS replica, 1:12} 800 376 0 0 0.2 0.2 {}
N 750 145 660 145 {lab=VFN}
C {lab_wire.sym} 730 145 0 0 {name=l13 sig_type=std_logic lab=VFN}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 340 0 0 {name=MNDF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 145 660 210 {lab=VFN}
N 660 210 660 310 {lab=VFN}
N 660 370 660 410 {lab=VSS}
N 660 340 660 370 {lab=VSS}
C {lab_pin.sym} 620 340 0 0 {name=l14 sig_type=std_logic lab=EBB}
T {minimum power-down
switch} 570 330 0 1 0.2 0.2 {}
T {POWER-DOWN} 870 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 340 0 0 {name=MNDS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 950 370 950 410 {lab=VSS}
N 950 340 950 370 {lab=VSS}
N 950 310 950 275 {lab=NS}
N 950 275 790 275 {lab=NS}
C {lab_wire.sym} 910 275 0 0 {name=l15 sig_type=std_logic lab=NS}
C {lab_pin.sym} 910 340 0 0 {name=l16 sig_type=std_logic lab=EBB}
T {minimum switch} 960 376 0 0 0.2 0.2 {}
T {GATE SWITCHES} 140 470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 610 0 0 {name=MOFP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 580 260 530 {lab=VDD}
N 260 610 260 580 {lab=VDD}
C {lab_pin.sym} 220 610 0 0 {name=l17 sig_type=std_logic lab=DRV}
N 260 640 260 675 {lab=FPG}
T {turns XMAP off
while disabled} 350 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 740 0 0 {name=MTPP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 675 260 710 {lab=FPG}
C {lab_pin.sym} 220 740 0 0 {name=l18 sig_type=std_logic lab=DRVB}
N 260 740 310 740 {lab=VDD}
C {lab_pin.sym} 310 740 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 260 770 260 805 {lab=VFP}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 870 0 0 {name=MTPN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 805 260 840 {lab=VFP}
N 260 805 180 805 {lab=VFP}
C {lab_pin.sym} 180 805 0 0 {name=l20 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 220 870 0 0 {name=l21 sig_type=std_logic lab=DRV}
N 260 870 310 870 {lab=VSS}
C {lab_pin.sym} 310 870 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {minimum
transmission gate} 160 760 0 1 0.2 0.2 {}
N 260 900 260 920 {lab=FPG}
N 260 920 380 920 {lab=FPG}
N 380 920 380 740 {lab=FPG}
N 380 740 380 675 {lab=FPG}
N 380 675 260 675 {lab=FPG}
C {lab_wire.sym} 360 675 0 0 {name=l23 sig_type=std_logic lab=FPG}
T {FLOATING CLASS-AB PAIR} 400 470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 740 0 0 {name=MAP l=1u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 740 400 740 {lab=FPG}
N 440 740 490 740 {lab=VDD}
C {lab_pin.sym} 490 740 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 740 0 1 {name=MAN l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 650 740 600 740 {lab=VSS}
C {lab_pin.sym} 600 740 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 440 710 545 710 {lab=GP}
N 545 710 650 710 {lab=GP}
C {lab_wire.sym} 545 710 0 0 {name=l26 sig_type=std_logic lab=GP}
N 440 770 545 770 {lab=GN}
N 545 770 650 770 {lab=GN}
C {lab_wire.sym} 545 770 2 0 {name=l27 sig_type=std_logic lab=GN}
T {7.5 uA each, same L as
the output devices} 410 790 0 0 0.2 0.2 {}
N 690 740 710 740 {lab=FNG}
T {GATE SWITCHES} 790 470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 610 0 1 {name=MTNP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 610 0 1 {name=l28 sig_type=std_logic lab=DRVB}
N 830 610 780 610 {lab=VDD}
C {lab_pin.sym} 780 610 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 830 640 830 675 {lab=VFN}
N 830 675 910 675 {lab=VFN}
C {lab_pin.sym} 910 675 0 1 {name=l30 sig_type=std_logic lab=VFN}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 740 0 1 {name=MTNN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 830 675 830 710 {lab=VFN}
C {lab_pin.sym} 870 740 0 1 {name=l31 sig_type=std_logic lab=DRV}
N 830 740 780 740 {lab=VSS}
C {lab_pin.sym} 780 740 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 830 770 830 805 {lab=FNG}
T {minimum
transmission gate} 930 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 870 0 1 {name=MOFN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 830 805 830 840 {lab=FNG}
C {lab_pin.sym} 870 870 0 1 {name=l33 sig_type=std_logic lab=DRVB}
N 830 900 830 940 {lab=VSS}
N 830 870 830 900 {lab=VSS}
T {turns XMAN off
while disabled} 740 860 0 1 0.2 0.2 {}
N 830 580 830 560 {lab=FNG}
N 830 560 710 560 {lab=FNG}
N 710 560 710 740 {lab=FNG}
N 710 740 710 805 {lab=FNG}
N 710 805 830 805 {lab=FNG}
C {lab_wire.sym} 750 805 0 0 {name=l34 sig_type=std_logic lab=FNG}
