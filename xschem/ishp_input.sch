v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 990 0 1 {name=p2 lab=VSS}
C {ipin.sym} 20 160 0 0 {name=p3 lab=IN}
C {ipin.sym} 20 200 0 0 {name=p4 lab=FB}
C {ipin.sym} 20 240 0 0 {name=p5 lab=VBNT}
C {ipin.sym} 20 280 0 0 {name=p6 lab=VBPT}
C {ipin.sym} 20 320 0 0 {name=p7 lab=VBN}
C {ipin.sym} 20 360 0 0 {name=p8 lab=VCN}
C {ipin.sym} 20 400 0 0 {name=p9 lab=VCP}
C {iopin.sym} 1250 460 0 0 {name=p10 lab=XT}
C {iopin.sym} 1250 500 0 0 {name=p11 lab=XB}
C {iopin.sym} 1250 440 0 0 {name=p12 lab=GP}
C {iopin.sym} 1250 520 0 0 {name=p13 lab=GN}
C {ipin.sym} 20 480 0 0 {name=p14 lab=EB}
C {ipin.sym} 20 520 0 0 {name=p15 lab=EBB}
T {TOP MIRROR} 540 14 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 70 0 1 {name=MM1 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 70 0 0 {name=MM2 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 uA, low gm keeps its offset share small} 430 80 0 0 0.2 0.2 {}
T {matched to XMM1} 830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 210 0 1 {name=MC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 210 0 0 {name=MC2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 310 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 170 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 210 0 1 {name=l3 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 940 210 0 0 {name=l4 sig_type=std_logic lab=VCP}
T {cascode, 15 uA} 170 205 0 0 0.2 0.2 {}
T {cascode, 15 uA} 1050 205 0 0 0.2 0.2 {}
T {N PAIR} 590 175 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 510 280 0 0 {name=MN1 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 280 0 1 {name=MN2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 490 280 0 0 {name=l5 sig_type=std_logic lab=FB}
C {lab_pin.sym} 770 280 0 1 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 240 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 240 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {64 um2 for 1.2 mV sigma,
moderate inversion at 5 uA} 555 198 0 0 0.2 0.2 {}
T {matched to XMN1} 775 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 370 0 0 {name=MNT l=8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 590 370 0 0 {name=l9 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 630 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {10 uA tail} 700 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 580 0 0 {name=MPT l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 590 580 0 0 {name=l11 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 630 530 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {10 uA tail} 700 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 690 0 0 {name=MP1 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 690 0 1 {name=MP2 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 490 690 0 0 {name=l13 sig_type=std_logic lab=FB}
C {lab_pin.sym} 770 690 0 1 {name=l14 sig_type=std_logic lab=IN}
T {P PAIR} 590 745 0 0 0.3 0.3 {}
T {wider than the N pair
for similar gm} 570 775 0 0 0.2 0.2 {}
T {matched to XMP1} 775 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 770 0 1 {name=MK1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 770 0 0 {name=MK2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 310 810 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 810 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 770 0 1 {name=l17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 940 770 0 0 {name=l18 sig_type=std_logic lab=VCN}
T {cascode, 15 uA} 170 765 0 0 0.2 0.2 {}
T {cascode, 15 uA} 1050 765 0 0 0.2 0.2 {}
T {BOTTOM SINKS} 560 855 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 920 0 1 {name=MS1 l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 920 0 0 {name=MS2 l=8u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 630 940 0 1 {name=l19 sig_type=std_logic lab=VBN}
T {20 uA, 320 um2 for matching} 380 930 0 0 0.2 0.2 {}
T {matched to XMS1} 830 930 0 0 0.2 0.2 {}
T {POWER-DOWN} 60 14 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 90 0 0 {name=MPDL l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l20 sig_type=std_logic lab=EB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 90 0 1 {name=MPDR l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 90 0 1 {name=l21 sig_type=std_logic lab=EB}
T {weak switch} 50 125 0 0 0.2 0.2 {}
T {weak switch} 1165 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 380 0 0 {name=MPDX l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 380 0 0 {name=l22 sig_type=std_logic lab=EB}
C {lab_pin.sym} 160 330 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {weak switch, turns
the mirror off slowly} 25 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 560 0 0 {name=MNDX l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 560 0 0 {name=l24 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 160 610 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {weak switch} 50 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 890 0 0 {name=MNDL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 890 0 0 {name=l26 sig_type=std_logic lab=EBB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 890 0 1 {name=MNDR l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 890 0 1 {name=l27 sig_type=std_logic lab=EBB}
T {weak switch} 50 925 0 0 0.2 0.2 {}
T {weak switch} 1165 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 310 0 0 {name=MPDN l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 850 310 0 0 {name=l28 sig_type=std_logic lab=EB}
C {lab_pin.sym} 890 260 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {holds the N pair
off at any input} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 870 670 0 0 {name=MNDP l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 850 670 0 0 {name=l30 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 890 720 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {holds the P pair
off at any input} 800 595 0 0 0.2 0.2 {}
C {lab_wire.sym} 380 160 0 0 {name=l32 sig_type=std_logic lab=TL}
C {lab_wire.sym} 920 160 0 0 {name=l33 sig_type=std_logic lab=TR}
C {lab_wire.sym} 590 340 0 0 {name=l34 sig_type=std_logic lab=SN}
C {lab_wire.sym} 590 640 0 0 {name=l35 sig_type=std_logic lab=SP}
C {lab_wire.sym} 380 830 0 0 {name=l36 sig_type=std_logic lab=BL}
C {lab_wire.sym} 920 830 0 0 {name=l37 sig_type=std_logic lab=BR}
N 60 0 160 0 {lab=VDD}
N 160 0 320 0 {lab=VDD}
N 320 0 980 0 {lab=VDD}
N 980 0 1140 0 {lab=VDD}
N 60 990 160 990 {lab=VSS}
N 160 990 320 990 {lab=VSS}
N 320 990 980 990 {lab=VSS}
N 980 990 1140 990 {lab=VSS}
N 320 40 320 0 {lab=VDD}
N 320 70 310 70 {lab=VDD}
N 310 70 310 40 {lab=VDD}
N 310 40 320 40 {lab=VDD}
N 980 40 980 0 {lab=VDD}
N 980 70 990 70 {lab=VDD}
N 990 70 990 40 {lab=VDD}
N 990 40 980 40 {lab=VDD}
N 360 70 420 70 {lab=XT}
N 420 70 940 70 {lab=XT}
N 320 210 310 210 {lab=VDD}
N 310 210 310 170 {lab=VDD}
N 980 210 990 210 {lab=VDD}
N 990 210 990 170 {lab=VDD}
N 320 100 320 140 {lab=TL}
N 320 140 320 160 {lab=TL}
N 320 160 320 180 {lab=TL}
N 320 240 320 430 {lab=XT}
N 320 430 320 460 {lab=XT}
N 320 460 420 460 {lab=XT}
N 420 460 1250 460 {lab=XT}
N 420 70 420 460 {lab=XT}
N 980 100 980 140 {lab=TR}
N 980 140 980 160 {lab=TR}
N 980 160 980 180 {lab=TR}
N 980 240 980 440 {lab=GP}
N 980 440 1250 440 {lab=GP}
N 530 280 540 280 {lab=VSS}
N 540 280 540 240 {lab=VSS}
N 730 280 720 280 {lab=VSS}
N 720 280 720 240 {lab=VSS}
N 530 250 530 160 {lab=TL}
N 530 160 380 160 {lab=TL}
N 380 160 320 160 {lab=TL}
N 730 250 730 160 {lab=TR}
N 730 160 920 160 {lab=TR}
N 920 160 980 160 {lab=TR}
N 530 310 530 340 {lab=SN}
N 530 340 590 340 {lab=SN}
N 590 340 630 340 {lab=SN}
N 630 340 730 340 {lab=SN}
N 730 340 730 310 {lab=SN}
N 630 370 640 370 {lab=VSS}
N 640 370 640 400 {lab=VSS}
N 640 400 630 400 {lab=VSS}
N 630 400 630 420 {lab=VSS}
N 630 580 640 580 {lab=VDD}
N 640 580 640 550 {lab=VDD}
N 640 550 630 550 {lab=VDD}
N 630 550 630 530 {lab=VDD}
N 530 690 540 690 {lab=SP}
N 540 690 540 660 {lab=SP}
N 540 660 530 660 {lab=SP}
N 730 690 720 690 {lab=SP}
N 720 690 720 660 {lab=SP}
N 720 660 730 660 {lab=SP}
N 530 660 530 640 {lab=SP}
N 530 640 590 640 {lab=SP}
N 590 640 630 640 {lab=SP}
N 630 640 730 640 {lab=SP}
N 730 640 730 660 {lab=SP}
N 630 610 630 640 {lab=SP}
N 320 770 310 770 {lab=VSS}
N 310 770 310 810 {lab=VSS}
N 980 770 990 770 {lab=VSS}
N 990 770 990 810 {lab=VSS}
N 320 950 320 990 {lab=VSS}
N 320 920 310 920 {lab=VSS}
N 310 920 310 950 {lab=VSS}
N 310 950 320 950 {lab=VSS}
N 980 950 980 990 {lab=VSS}
N 980 920 990 920 {lab=VSS}
N 990 920 990 950 {lab=VSS}
N 990 950 980 950 {lab=VSS}
N 360 920 630 920 {lab=VBN}
N 630 920 940 920 {lab=VBN}
N 630 920 630 940 {lab=VBN}
N 320 500 320 530 {lab=XB}
N 320 530 320 740 {lab=XB}
N 320 500 1250 500 {lab=XB}
N 320 800 320 830 {lab=BL}
N 320 830 320 860 {lab=BL}
N 320 860 320 890 {lab=BL}
N 530 720 530 830 {lab=BL}
N 530 830 380 830 {lab=BL}
N 380 830 320 830 {lab=BL}
N 980 520 980 740 {lab=GN}
N 980 520 1250 520 {lab=GN}
N 980 800 980 830 {lab=BR}
N 980 830 980 860 {lab=BR}
N 980 860 980 890 {lab=BR}
N 730 720 730 830 {lab=BR}
N 730 830 920 830 {lab=BR}
N 920 830 980 830 {lab=BR}
N 160 90 170 90 {lab=VDD}
N 170 90 170 60 {lab=VDD}
N 170 60 160 60 {lab=VDD}
N 160 120 160 140 {lab=TL}
N 160 140 320 140 {lab=TL}
N 160 60 160 0 {lab=VDD}
N 1140 90 1130 90 {lab=VDD}
N 1130 90 1130 60 {lab=VDD}
N 1130 60 1140 60 {lab=VDD}
N 1140 120 1140 140 {lab=TR}
N 1140 140 980 140 {lab=TR}
N 1140 60 1140 0 {lab=VDD}
N 160 380 170 380 {lab=VDD}
N 170 380 170 350 {lab=VDD}
N 170 350 160 350 {lab=VDD}
N 160 410 160 430 {lab=XT}
N 160 430 320 430 {lab=XT}
N 160 350 160 330 {lab=VDD}
N 160 560 170 560 {lab=VSS}
N 170 560 170 590 {lab=VSS}
N 170 590 160 590 {lab=VSS}
N 160 530 320 530 {lab=XB}
N 160 590 160 610 {lab=VSS}
N 160 890 170 890 {lab=VSS}
N 170 890 170 920 {lab=VSS}
N 170 920 160 920 {lab=VSS}
N 160 860 320 860 {lab=BL}
N 160 920 160 990 {lab=VSS}
N 1140 890 1130 890 {lab=VSS}
N 1130 890 1130 920 {lab=VSS}
N 1130 920 1140 920 {lab=VSS}
N 1140 860 980 860 {lab=BR}
N 1140 920 1140 990 {lab=VSS}
N 890 310 900 310 {lab=VDD}
N 900 310 900 280 {lab=VDD}
N 900 280 890 280 {lab=VDD}
N 890 280 890 260 {lab=VDD}
N 730 340 890 340 {lab=SN}
N 890 670 900 670 {lab=VSS}
N 900 670 900 700 {lab=VSS}
N 900 700 890 700 {lab=VSS}
N 890 700 890 720 {lab=VSS}
N 730 640 890 640 {lab=SP}
