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
T {30 uA, low gm keeps its offset share small} 430 80 0 0 0.2 0.2 {}
T {matched to XMM1} 830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 210 0 1 {name=MC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 210 0 0 {name=MC2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 310 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 170 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 210 0 1 {name=l3 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 940 210 0 0 {name=l4 sig_type=std_logic lab=VCP}
T {cascode, 25 uA} 170 205 0 0 0.2 0.2 {}
T {cascode, 25 uA} 1050 205 0 0 0.2 0.2 {}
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
T {wider than the N pair for similar gm. The
wells sit on VDD: a well that follows SP swings
by up to VDD at enable and disable and kicks FB} 570 775 0 0 0.2 0.2 {}
T {matched to XMP1} 775 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 770 0 1 {name=MK1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 770 0 0 {name=MK2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 310 810 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 810 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 770 0 1 {name=l17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 940 770 0 0 {name=l18 sig_type=std_logic lab=VCN}
T {cascode, 25 uA} 170 765 0 0 0.2 0.2 {}
T {cascode, 25 uA} 1050 765 0 0 0.2 0.2 {}
T {BOTTOM SINKS} 560 855 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 920 0 1 {name=MS1 l=8u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 920 0 0 {name=MS2 l=8u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 630 940 0 1 {name=l19 sig_type=std_logic lab=VBN}
T {30 uA, 1.25 x the 22.5 uA one
P pair can steer, 480 um2} 380 930 0 0 0.2 0.2 {}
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
T {CONSTANT GM} 1380 14 0 0 0.3 0.3 {}
T {Each switch takes its own pair's tail near the far rail and a mirror feeds it into a
boost section of the other pair. The boost sections have no switch, so no loop forms
between the two switches. Each section runs at its main pair's current density.
Small bleeds into the mirrors keep both sections and the mirror inputs biased.} 1380 44 0 0 0.2 0.2 {}
T {SWITCH REFERENCES} 1380 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 200 0 0 {name=MRFP l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 200 0 0 {name=l101 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 1440 170 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 230 0 1 {name=l103 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1440 200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {2 uA from the tail bias} 1460 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 300 0 0 {name=MDN l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 300 0 0 {name=l105 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1440 270 0 1 {name=l106 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1440 330 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {16 x the pair's density: VREFN sits
above the N pair's turn-on by the tail's headroom} 1460 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=MDP l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l109 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1840 170 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 230 0 1 {name=l111 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1840 200 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {VDD-VREFP sits above the P pair's
turn-off by the tail's headroom} 1860 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 300 0 0 {name=MRFN l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 300 0 0 {name=l113 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1840 270 0 1 {name=l114 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1840 330 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {2 uA from the tail bias} 1860 315 0 0 0.2 0.2 {}
T {SWITCHES AND MIRRORS} 1380 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 460 0 0 {name=MSWN l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 460 0 0 {name=l117 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1440 430 0 1 {name=l118 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1440 490 0 1 {name=l119 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1440 460 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {as XMN1: takes the N tail
when IN falls below VREFN} 1460 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 560 0 0 {name=MQP1 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 560 0 0 {name=l121 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1440 530 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 590 0 1 {name=l123 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1440 560 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 560 0 0 {name=MQP2 l=4u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 560 0 0 {name=l125 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1640 530 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 590 0 1 {name=l127 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1640 560 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {1.25 x: 12.5 uA into the P boost section} 1660 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 660 0 0 {name=MSWP l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 660 0 0 {name=l129 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1840 630 0 1 {name=l130 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1840 690 0 1 {name=l131 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1840 660 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {as XMP1: takes the P tail
when IN rises above VREFP} 1860 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 760 0 0 {name=MQN1 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 760 0 0 {name=l133 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1840 730 0 1 {name=l134 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1840 790 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 760 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 760 0 0 {name=MQN2 l=4u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 760 0 0 {name=l137 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2040 730 0 1 {name=l138 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 2040 790 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 760 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {0.75 x: 7.5 uA into
the N boost section} 2060 775 0 0 0.2 0.2 {}
T {BOOST SECTIONS} 1380 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 910 0 0 {name=MNB1 l=4u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 910 0 0 {name=l141 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1440 880 0 1 {name=l142 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1440 940 0 1 {name=l143 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1440 910 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 910 0 0 {name=MNB2 l=4u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 910 0 0 {name=l145 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1640 880 0 1 {name=l146 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1640 940 0 1 {name=l147 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1640 910 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {0.75 x XMN1} 1660 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 910 0 0 {name=MPB1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 910 0 0 {name=l149 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1840 880 0 1 {name=l150 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1840 940 0 1 {name=l151 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1840 910 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 910 0 0 {name=MPB2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 910 0 0 {name=l153 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2040 880 0 1 {name=l154 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 2040 940 0 1 {name=l155 sig_type=std_logic lab=BR}
C {lab_pin.sym} 2040 910 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {1.25 x XMP1} 2060 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1030 0 0 {name=MKN l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1030 0 0 {name=l157 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1440 1000 0 1 {name=l158 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1440 1060 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1030 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {0.5 uA bleed into the QP mirror keeps
the idle P section biased and QP defined} 1460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1030 0 0 {name=MKP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1030 0 0 {name=l161 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 1840 1000 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1060 0 1 {name=l163 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1840 1030 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {0.5 uA bleed into the QN mirror} 1860 1045 0 0 0.2 0.2 {}
T {POWER-DOWN} 1380 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1180 0 0 {name=MPDB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1180 0 0 {name=l165 sig_type=std_logic lab=EB}
C {lab_pin.sym} 1440 1150 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1210 0 1 {name=l167 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1440 1180 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1180 0 0 {name=MNDB l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1180 0 0 {name=l169 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 1640 1150 0 1 {name=l170 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1640 1210 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1180 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1180 0 0 {name=MNDRF l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1180 0 0 {name=l173 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 1840 1150 0 1 {name=l174 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1840 1210 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1180 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1180 0 0 {name=MPDRF l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1180 0 0 {name=l177 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2040 1150 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 1210 0 1 {name=l179 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2040 1180 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {weak switches hold both boost sections,
both references and both mirror inputs at a rail} 1460 1225 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 690 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 690 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 1180 0 0 {name=MNDQ l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 1180 0 0 {name=l401 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 2240 1150 0 1 {name=l402 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2240 1210 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 1180 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 1180 0 0 {name=MPDQ l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1180 0 0 {name=l405 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2440 1150 0 1 {name=l406 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2440 1210 0 1 {name=l407 sig_type=std_logic lab=QP}
C {lab_pin.sym} 2440 1180 0 1 {name=l408 sig_type=std_logic lab=VDD}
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
N 530 660 530 640 {lab=SP}
N 530 690 560 690 {lab=VDD}
N 730 690 700 690 {lab=VDD}
N 730 640 730 660 {lab=SP}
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
