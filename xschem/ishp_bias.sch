v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} 40 1420 2 0 {name=p2 lab=VSS}
C {iopin.sym} 1370 1470 0 0 {name=p3 lab=VDDD}
C {iopin.sym} 40 230 2 0 {name=p4 lab=IBIAS}
C {ipin.sym} 100 670 0 0 {name=p5 lab=EB}
C {ipin.sym} 100 700 0 0 {name=p6 lab=EBB}
C {opin.sym} 1550 800 0 0 {name=p7 lab=VBNT}
C {opin.sym} 1550 170 0 0 {name=p8 lab=VBPT}
C {opin.sym} 1550 840 0 0 {name=p9 lab=VBN}
C {opin.sym} 1550 210 0 0 {name=p10 lab=VBP}
C {opin.sym} 1550 880 0 0 {name=p11 lab=VCN}
C {opin.sym} 1550 250 0 0 {name=p12 lab=VCP}
C {opin.sym} 1550 990 0 0 {name=p13 lab=BG}
C {opin.sym} 1550 1210 0 0 {name=p14 lab=BIAS_OK}
T {REFERENCE} 60 -90 0 0 0.4 0.4 {}
T {NMOS MIRRORS AND PMOS DIODES} 470 -90 0 0 0.4 0.4 {}
N 40 230 170 230 {lab=IBIAS}
N 170 230 310 230 {lab=IBIAS}
N 310 230 370 230 {lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 510 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 170 230 170 480 {lab=IBIAS}
N 170 540 170 580 {lab=VSS}
N 170 510 170 540 {lab=VSS}
C {lab_pin.sym} 130 510 0 0 {name=l1 sig_type=std_logic lab=EBB}
T {gives the bench
source a path
in power-down} 158 392 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 370 260 0 0 {name=RBN w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=19.7k}
T {20 kOhm, puts 0.2 V across
each NMOS mirror device} 350 176 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 360 0 0 {name=MB0C l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 390 510 0 1 {name=MB0 l=8u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 310 230 310 360 {lab=IBIAS}
N 310 360 330 360 {lab=IBIAS}
N 370 290 370 300 {lab=NMIR}
N 370 300 370 330 {lab=NMIR}
N 370 300 480 300 {lab=NMIR}
N 480 300 480 510 {lab=NMIR}
N 410 510 480 510 {lab=NMIR}
C {lab_pin.sym} 480 300 0 1 {name=l2 sig_type=std_logic lab=NMIR}
N 370 390 370 480 {lab=NC0}
C {lab_pin.sym} 370 420 0 0 {name=l3 sig_type=std_logic lab=NC0 text_size_0=0.15}
N 370 540 370 580 {lab=VSS}
N 370 510 370 540 {lab=VSS}
C {lab_pin.sym} 370 360 0 1 {name=l4 sig_type=std_logic lab=VSS text_size_0=0.15}
T {same density
as XMB0} 382 398 0 0 0.2 0.2 {}
T {10 uA reference diode,
L as every NMOS source} 358 446 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 360 0 0 {name=MB1C l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 510 0 0 {name=MB1 l=8u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 630 260 0 0 {name=RBP w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=19.7k}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 160 0 1 {name=MP1C l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 60 0 0 {name=MP1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 510 590 510 {lab=NMIR}
C {lab_pin.sym} 590 360 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
N 630 540 630 580 {lab=VSS}
N 630 510 630 540 {lab=VSS}
C {lab_pin.sym} 630 360 0 1 {name=l6 sig_type=std_logic lab=VSS text_size_0=0.15}
N 630 390 630 410 {lab=NC1}
N 630 410 630 480 {lab=NC1}
C {lab_pin.sym} 630 450 0 0 {name=l7 sig_type=std_logic lab=NC1 text_size_0=0.15}
N 630 290 630 310 {lab=PCAS}
N 630 310 630 330 {lab=PCAS}
N 630 310 800 310 {lab=PCAS}
N 800 310 800 160 {lab=PCAS}
N 800 160 670 160 {lab=PCAS}
C {lab_pin.sym} 800 310 0 1 {name=l8 sig_type=std_logic lab=PCAS}
N 630 190 630 210 {lab=VBPT}
N 630 210 630 230 {lab=VBPT}
N 630 210 520 210 {lab=VBPT}
N 520 210 520 60 {lab=VBPT}
N 520 60 590 60 {lab=VBPT}
N 630 90 630 110 {lab=PC1}
N 630 110 630 130 {lab=PC1}
C {lab_pin.sym} 630 110 0 1 {name=l9 sig_type=std_logic lab=PC1 text_size_0=0.15}
N 630 0 630 30 {lab=VDD}
N 630 60 630 30 {lab=VDD}
C {lab_pin.sym} 630 160 0 0 {name=l10 sig_type=std_logic lab=VDD text_size_0=0.15}
T {master and tail diode,
0.25 uA/um as the P tail} 730 40 0 0 0.2 0.2 {}
T {same density
as XMP1} 686 122 0 0 0.2 0.2 {}
T {20 kOhm, puts 0.2 V
across each PMOS
mirror device} 812 228 0 0 0.2 0.2 {}
T {same density
as XMB0} 730 336 0 0 0.2 0.2 {}
T {10 uA into the
PMOS master diode} 730 492 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 390 60 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 410 0 410 30 {lab=VDD}
N 410 60 410 30 {lab=VDD}
C {lab_pin.sym} 370 60 0 0 {name=l11 sig_type=std_logic lab=EB}
N 410 90 410 160 {lab=VBPT}
N 410 160 410 210 {lab=VBPT}
N 410 210 520 210 {lab=VBPT}
C {lab_pin.sym} 410 160 0 0 {name=l12 sig_type=std_logic lab=VBPT}
T {minimum switch} 400 96 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 440 0 0 {name=MND4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 630 410 770 410 {lab=NC1}
C {lab_pin.sym} 730 440 0 0 {name=l13 sig_type=std_logic lab=EBB}
N 770 440 770 470 {lab=VSS}
C {lab_pin.sym} 770 470 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {minimum switch} 781 476 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 360 0 0 {name=MB2C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 510 0 0 {name=MB2 l=8u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 60 0 0 {name=MP2 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 360 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 510 0 0 {name=l16 sig_type=std_logic lab=NMIR}
N 960 540 960 580 {lab=VSS}
N 960 510 960 540 {lab=VSS}
C {lab_pin.sym} 960 360 0 1 {name=l17 sig_type=std_logic lab=VSS text_size_0=0.15}
N 960 390 960 410 {lab=NC2}
N 960 410 960 480 {lab=NC2}
C {lab_pin.sym} 960 450 0 0 {name=l18 sig_type=std_logic lab=NC2 text_size_0=0.15}
N 960 0 960 30 {lab=VDD}
N 960 60 960 30 {lab=VDD}
N 920 60 920 110 {lab=VCP}
N 920 110 960 110 {lab=VCP}
N 960 90 960 110 {lab=VCP}
N 960 110 960 210 {lab=VCP}
N 960 210 960 330 {lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 170 0 1 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 140 1080 120 {lab=VDD}
C {lab_pin.sym} 1080 120 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1080 170 1080 140 {lab=VDD}
C {lab_pin.sym} 1120 170 0 1 {name=l20 sig_type=std_logic lab=EB}
N 1080 200 1080 210 {lab=VCP}
N 1080 210 960 210 {lab=VCP}
C {lab_pin.sym} 1080 210 0 1 {name=l21 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MND5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 410 1100 410 {lab=NC2}
C {lab_pin.sym} 1060 440 0 0 {name=l22 sig_type=std_logic lab=EBB}
N 1100 440 1100 470 {lab=VSS}
C {lab_pin.sym} 1100 470 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {weak diode puts VCP
about 1.4 V below VDD} 1060 40 0 0 0.2 0.2 {}
T {minimum switch} 980 218 0 0 0.2 0.2 {}
T {same density
as XMB0} 1060 336 0 0 0.2 0.2 {}
T {5 uA into the PMOS
cascode diode} 1060 492 0 0 0.2 0.2 {}
T {minimum switch} 1111 476 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1270 360 0 0 {name=MB3C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1270 510 0 0 {name=MB3 l=8u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1270 60 0 0 {name=MP3 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 360 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1250 510 0 0 {name=l25 sig_type=std_logic lab=NMIR}
N 1290 540 1290 580 {lab=VSS}
N 1290 510 1290 540 {lab=VSS}
C {lab_pin.sym} 1290 360 0 1 {name=l26 sig_type=std_logic lab=VSS text_size_0=0.15}
N 1290 390 1290 410 {lab=NC3}
N 1290 410 1290 480 {lab=NC3}
C {lab_pin.sym} 1290 450 0 0 {name=l27 sig_type=std_logic lab=NC3 text_size_0=0.15}
N 1290 0 1290 30 {lab=VDD}
N 1290 60 1290 30 {lab=VDD}
N 1250 60 1250 110 {lab=VBP}
N 1250 110 1290 110 {lab=VBP}
N 1290 90 1290 110 {lab=VBP}
N 1290 110 1290 210 {lab=VBP}
N 1290 210 1290 330 {lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 170 0 1 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1410 140 1410 120 {lab=VDD}
C {lab_pin.sym} 1410 120 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 1410 170 1410 140 {lab=VDD}
C {lab_pin.sym} 1450 170 0 1 {name=l29 sig_type=std_logic lab=EB}
N 1410 200 1410 210 {lab=VBP}
N 1410 210 1290 210 {lab=VBP}
N 1410 210 1550 210 {lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 440 0 0 {name=MND6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1290 410 1430 410 {lab=NC3}
C {lab_pin.sym} 1390 440 0 0 {name=l30 sig_type=std_logic lab=EBB}
N 1430 440 1430 470 {lab=VSS}
C {lab_pin.sym} 1430 470 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {same density as the
class-AB stack source} 1390 40 0 0 0.2 0.2 {}
T {minimum switch} 1310 218 0 0 0.2 0.2 {}
T {same density
as XMB0} 1390 336 0 0 0.2 0.2 {}
T {5 uA into the class-AB
source diode} 1390 492 0 0 0.2 0.2 {}
T {minimum switch} 1441 476 0 0 0.2 0.2 {}
N 40 0 1290 0 {lab=VDD}
N 40 580 1290 580 {lab=VSS}
C {lab_pin.sym} 40 580 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {POWER-DOWN} 60 610 0 0 0.4 0.4 {}
T {PMOS SOURCES AND NMOS REFERENCES} 60 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 840 0 0 {name=MP4 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1010 0 0 {name=MP4C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 130 840 0 0 {name=l33 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 130 1010 0 0 {name=l34 sig_type=std_logic lab=PCAS}
N 170 780 170 810 {lab=VDD}
N 170 840 170 810 {lab=VDD}
C {lab_pin.sym} 170 1010 0 1 {name=l35 sig_type=std_logic lab=VDD text_size_0=0.15}
N 170 870 170 960 {lab=PC4}
N 170 960 170 980 {lab=PC4}
C {lab_pin.sym} 170 960 0 0 {name=l36 sig_type=std_logic lab=PC4 text_size_0=0.15}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 920 0 1 {name=MPD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 290 890 290 870 {lab=VDD}
C {lab_pin.sym} 290 870 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 290 920 290 890 {lab=VDD}
C {lab_pin.sym} 330 920 0 1 {name=l38 sig_type=std_logic lab=EB}
N 290 950 290 960 {lab=PC4}
N 290 960 170 960 {lab=PC4}
T {5 uA into the
tail diode} 270 820 0 0 0.2 0.2 {}
T {minimum switch} 370 914 0 0 0.2 0.2 {}
T {same density
as XMP1} 270 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1350 0 0 {name=MN4 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 170 1040 170 1070 {lab=VBNT}
N 170 1070 170 1290 {lab=VBNT}
N 170 1290 170 1320 {lab=VBNT}
N 130 1350 110 1350 {lab=VBNT}
N 110 1350 110 1290 {lab=VBNT}
N 110 1290 170 1290 {lab=VBNT}
N 170 1380 170 1420 {lab=VSS}
N 170 1350 170 1380 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 290 1100 0 0 {name=MND3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 170 1070 310 1070 {lab=VBNT}
C {lab_pin.sym} 270 1100 0 0 {name=l39 sig_type=std_logic lab=EBB}
N 310 1100 310 1130 {lab=VSS}
C {lab_pin.sym} 310 1130 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum switch} 321 1136 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 1070 0 0 {name=l41 sig_type=std_logic lab=VBNT}
T {plain diode for the
N tail, same density} 270 1332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 840 0 0 {name=MP5 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1010 0 0 {name=MP5C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 840 0 0 {name=l42 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 480 1010 0 0 {name=l43 sig_type=std_logic lab=PCAS}
N 520 780 520 810 {lab=VDD}
N 520 840 520 810 {lab=VDD}
C {lab_pin.sym} 520 1010 0 1 {name=l44 sig_type=std_logic lab=VDD text_size_0=0.15}
N 520 870 520 960 {lab=PC5}
N 520 960 520 980 {lab=PC5}
C {lab_pin.sym} 520 960 0 0 {name=l45 sig_type=std_logic lab=PC5 text_size_0=0.15}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 920 0 1 {name=MPD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 890 640 870 {lab=VDD}
C {lab_pin.sym} 640 870 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 640 920 640 890 {lab=VDD}
C {lab_pin.sym} 680 920 0 1 {name=l47 sig_type=std_logic lab=EB}
N 640 950 640 960 {lab=PC5}
N 640 960 520 960 {lab=PC5}
T {5 uA into the
cascoded sink
reference} 620 820 0 0 0.2 0.2 {}
T {minimum switch} 720 914 0 0 0.2 0.2 {}
T {same density
as XMP1} 620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1190 0 1 {name=MN5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1350 0 0 {name=MN6 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 1040 520 1070 {lab=VBN}
N 520 1070 520 1160 {lab=VBN}
N 520 1070 410 1070 {lab=VBN}
N 410 1070 410 1260 {lab=VBN}
N 410 1260 410 1350 {lab=VBN}
N 410 1350 480 1350 {lab=VBN}
C {lab_pin.sym} 410 1260 0 0 {name=l48 sig_type=std_logic lab=VBN}
N 520 1220 520 1240 {lab=NBN}
N 520 1240 520 1320 {lab=NBN}
C {lab_pin.sym} 520 1240 0 0 {name=l49 sig_type=std_logic lab=NBN text_size_0=0.15}
N 520 1380 520 1420 {lab=VSS}
N 520 1350 520 1380 {lab=VSS}
C {lab_pin.sym} 520 1190 0 0 {name=l50 sig_type=std_logic lab=VSS text_size_0=0.15}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1100 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 1070 660 1070 {lab=VBN}
C {lab_pin.sym} 620 1100 0 0 {name=l51 sig_type=std_logic lab=EBB}
N 660 1100 660 1130 {lab=VSS}
C {lab_pin.sym} 660 1130 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {minimum switch} 671 1136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1270 0 0 {name=MND7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 1240 660 1240 {lab=NBN}
C {lab_pin.sym} 620 1270 0 0 {name=l53 sig_type=std_logic lab=EBB}
N 660 1270 660 1300 {lab=VSS}
C {lab_pin.sym} 660 1300 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {minimum switch} 671 1306 0 0 0.2 0.2 {}
T {cascode copies the summing
sinks' drain voltage} 572 1198 0 0 0.2 0.2 {}
T {quarter of a summing
sink at 5 uA} 620 1332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 810 840 0 0 {name=MP6 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 810 1010 0 0 {name=MP6C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 790 840 0 0 {name=l55 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 790 1010 0 0 {name=l56 sig_type=std_logic lab=PCAS}
N 830 780 830 810 {lab=VDD}
N 830 840 830 810 {lab=VDD}
C {lab_pin.sym} 830 1010 0 1 {name=l57 sig_type=std_logic lab=VDD text_size_0=0.15}
N 830 870 830 960 {lab=PC6}
N 830 960 830 980 {lab=PC6}
C {lab_pin.sym} 830 960 0 0 {name=l58 sig_type=std_logic lab=PC6 text_size_0=0.15}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 920 0 1 {name=MPD6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 950 890 950 870 {lab=VDD}
C {lab_pin.sym} 950 870 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 950 920 950 890 {lab=VDD}
C {lab_pin.sym} 990 920 0 1 {name=l60 sig_type=std_logic lab=EB}
N 950 950 950 960 {lab=PC6}
N 950 960 830 960 {lab=PC6}
T {5 uA into the NMOS
cascode diode} 930 820 0 0 0.2 0.2 {}
T {minimum switch} 1030 914 0 0 0.2 0.2 {}
T {same density
as XMP1} 930 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 810 1350 0 0 {name=MN7 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 830 1040 830 1070 {lab=VCN}
N 830 1070 830 1190 {lab=VCN}
N 830 1190 830 1290 {lab=VCN}
N 830 1290 830 1320 {lab=VCN}
N 790 1350 770 1350 {lab=VCN}
N 770 1350 770 1290 {lab=VCN}
N 770 1290 830 1290 {lab=VCN}
N 830 1190 560 1190 {lab=VCN}
C {lab_pin.sym} 830 1070 0 0 {name=l61 sig_type=std_logic lab=VCN}
N 830 1380 830 1420 {lab=VSS}
N 830 1350 830 1380 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 1100 0 0 {name=MND2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 830 1070 970 1070 {lab=VCN}
C {lab_pin.sym} 930 1100 0 0 {name=l62 sig_type=std_logic lab=EBB}
N 970 1100 970 1130 {lab=VSS}
C {lab_pin.sym} 970 1130 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {minimum switch} 981 1136 0 0 0.2 0.2 {}
T {weak diode leaves about
0.3 V across the sinks} 930 1332 0 0 0.2 0.2 {}
T {BIAS-GOOD DETECTOR} 1090 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 840 0 0 {name=MCP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 1320 0 0 {name=MCN l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 840 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 1320 0 0 {name=l65 sig_type=std_logic lab=NMIR}
N 1190 780 1190 810 {lab=VDD}
N 1190 840 1190 810 {lab=VDD}
N 1190 1350 1190 1420 {lab=VSS}
N 1190 1320 1190 1350 {lab=VSS}
N 1190 870 1190 1020 {lab=CMP}
N 1190 1020 1190 1290 {lab=CMP}
C {lab_pin.sym} 1190 1060 0 0 {name=l66 sig_type=std_logic lab=CMP text_size_0=0.15}
T {0.5 to 1.8 uA over corners,
trips at 2 to 7 uA of IBIAS} 1202 880 0 0 0.2 0.2 {}
T {a quarter of IBIAS
against the long PMOS} 1202 1356 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1370 940 0 0 {name=MGP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1370 1040 0 0 {name=MGN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1390 780 1390 910 {lab=VDD}
N 1390 940 1390 910 {lab=VDD}
N 1390 1040 1390 1070 {lab=VSS}
C {lab_pin.sym} 1390 1070 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 1190 1020 1330 1020 {lab=CMP}
N 1350 940 1330 940 {lab=CMP}
N 1330 940 1330 1020 {lab=CMP}
N 1330 1020 1330 1040 {lab=CMP}
N 1330 1040 1350 1040 {lab=CMP}
N 1390 970 1390 990 {lab=BG}
N 1390 990 1390 1010 {lab=BG}
N 1390 990 1520 990 {lab=BG}
N 1520 990 1550 990 {lab=BG}
T {minimum inverter} 1402 976 0 0 0.2 0.2 {}
T {minimum inverter} 1402 1076 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 1160 0 1 {name=MOK l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 990 1520 1160 {lab=BG}
N 1520 1160 1430 1160 {lab=BG}
N 1390 1130 1390 1110 {lab=VDDD}
C {lab_pin.sym} 1390 1110 0 1 {name=l68 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1390 1160 0 0 {name=l69 sig_type=std_logic lab=VSS text_size_0=0.15}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 1260 0 1 {name=MOKD l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1390 1190 1390 1210 {lab=BIAS_OK}
N 1390 1210 1390 1230 {lab=BIAS_OK}
C {lab_pin.sym} 1430 1260 0 1 {name=l70 sig_type=std_logic lab=VDDD}
N 1390 1290 1390 1420 {lab=VSS}
N 1390 1260 1390 1290 {lab=VSS}
N 1390 1210 1550 1210 {lab=BIAS_OK}
T {passes VDDD only
while BG is high} 1440 1168 0 0 0.2 0.2 {}
T {weak pull-down,
0.1 uA from VDDD} 1440 1276 0 0 0.2 0.2 {}
N 40 780 1390 780 {lab=VDD}
C {lab_pin.sym} 40 780 0 0 {name=l71 sig_type=std_logic lab=VDD}
N 40 1420 1390 1420 {lab=VSS}
