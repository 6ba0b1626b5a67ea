v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Q1, ten units} 170 -130 0 0 0.4 0.4 {}
T {Q2, one unit} 170 120 0 0 0.4 0.4 {}
T {dummies} 170 370 0 0 0.4 0.4 {}
N 220 -30 220 -60 {lab=C1}
N 180 0 150 0 {lab=B1}
N 220 30 220 60 {lab=E}
N 220 0 250 0 {lab=VSS}
N 370 -30 370 -60 {lab=C1}
N 330 0 300 0 {lab=B1}
N 370 30 370 60 {lab=E}
N 370 0 400 0 {lab=VSS}
N 520 -30 520 -60 {lab=C1}
N 480 0 450 0 {lab=B1}
N 520 30 520 60 {lab=E}
N 520 0 550 0 {lab=VSS}
N 670 -30 670 -60 {lab=C1}
N 630 0 600 0 {lab=B1}
N 670 30 670 60 {lab=E}
N 670 0 700 0 {lab=VSS}
N 820 -30 820 -60 {lab=C1}
N 780 0 750 0 {lab=B1}
N 820 30 820 60 {lab=E}
N 820 0 850 0 {lab=VSS}
N 970 -30 970 -60 {lab=C1}
N 930 0 900 0 {lab=B1}
N 970 30 970 60 {lab=E}
N 970 0 1000 0 {lab=VSS}
N 1120 -30 1120 -60 {lab=C1}
N 1080 0 1050 0 {lab=B1}
N 1120 30 1120 60 {lab=E}
N 1120 0 1150 0 {lab=VSS}
N 1270 -30 1270 -60 {lab=C1}
N 1230 0 1200 0 {lab=B1}
N 1270 30 1270 60 {lab=E}
N 1270 0 1300 0 {lab=VSS}
N 1420 -30 1420 -60 {lab=C1}
N 1380 0 1350 0 {lab=B1}
N 1420 30 1420 60 {lab=E}
N 1420 0 1450 0 {lab=VSS}
N 1570 -30 1570 -60 {lab=C1}
N 1530 0 1500 0 {lab=B1}
N 1570 30 1570 60 {lab=E}
N 1570 0 1600 0 {lab=VSS}
N 220 220 220 190 {lab=C2}
N 180 250 150 250 {lab=B2}
N 220 280 220 310 {lab=E}
N 220 250 250 250 {lab=VSS}
N 220 470 220 440 {lab=VSS}
N 180 500 150 500 {lab=VSS}
N 220 530 220 560 {lab=VSS}
N 220 500 250 500 {lab=VSS}
N 370 470 370 440 {lab=VSS}
N 330 500 300 500 {lab=VSS}
N 370 530 370 560 {lab=VSS}
N 370 500 400 500 {lab=VSS}
N 520 470 520 440 {lab=VSS}
N 480 500 450 500 {lab=VSS}
N 520 530 520 560 {lab=VSS}
N 520 500 550 500 {lab=VSS}
N 670 470 670 440 {lab=VSS}
N 630 500 600 500 {lab=VSS}
N 670 530 670 560 {lab=VSS}
N 670 500 700 500 {lab=VSS}
N 820 470 820 440 {lab=VSS}
N 780 500 750 500 {lab=VSS}
N 820 530 820 560 {lab=VSS}
N 820 500 850 500 {lab=VSS}
N 970 470 970 440 {lab=VSS}
N 930 500 900 500 {lab=VSS}
N 970 530 970 560 {lab=VSS}
N 970 500 1000 500 {lab=VSS}
N 1120 470 1120 440 {lab=VSS}
N 1080 500 1050 500 {lab=VSS}
N 1120 530 1120 560 {lab=VSS}
N 1120 500 1150 500 {lab=VSS}
N 1270 470 1270 440 {lab=VSS}
N 1230 500 1200 500 {lab=VSS}
N 1270 530 1270 560 {lab=VSS}
N 1270 500 1300 500 {lab=VSS}
N 1420 470 1420 440 {lab=VSS}
N 1380 500 1350 500 {lab=VSS}
N 1420 530 1420 560 {lab=VSS}
N 1420 500 1450 500 {lab=VSS}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=C1}
C {iopin.sym} -100 -200 0 0 {name=p2 lab=C2}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=B1}
C {iopin.sym} -100 -120 0 0 {name=p4 lab=B2}
C {iopin.sym} -100 -80 0 0 {name=p5 lab=E}
C {iopin.sym} -100 -40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 350 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1e
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 950 0 0 0 {name=Q1f
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q1g
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1250 0 0 0 {name=Q1h
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q1i
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1550 0 0 0 {name=Q1j
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 200 250 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 350 500 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 500 500 0 0 {name=QD3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 650 500 0 0 {name=QD4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 800 500 0 0 {name=QD5
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 950 500 0 0 {name=QD6
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1100 500 0 0 {name=QD7
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1250 500 0 0 {name=QD8
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1400 500 0 0 {name=QD9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -60 1 0 {name=l1 sig_type=std_logic lab=C1}
C {lab_pin.sym} 150 0 0 0 {name=l2 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 60 3 0 {name=l3 sig_type=std_logic lab=E}
C {lab_pin.sym} 250 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 -60 1 0 {name=l5 sig_type=std_logic lab=C1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=B1}
C {lab_pin.sym} 370 60 3 0 {name=l7 sig_type=std_logic lab=E}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -60 1 0 {name=l9 sig_type=std_logic lab=C1}
C {lab_pin.sym} 450 0 0 0 {name=l10 sig_type=std_logic lab=B1}
C {lab_pin.sym} 520 60 3 0 {name=l11 sig_type=std_logic lab=E}
C {lab_pin.sym} 550 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -60 1 0 {name=l13 sig_type=std_logic lab=C1}
C {lab_pin.sym} 600 0 0 0 {name=l14 sig_type=std_logic lab=B1}
C {lab_pin.sym} 670 60 3 0 {name=l15 sig_type=std_logic lab=E}
C {lab_pin.sym} 700 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -60 1 0 {name=l17 sig_type=std_logic lab=C1}
C {lab_pin.sym} 750 0 0 0 {name=l18 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 60 3 0 {name=l19 sig_type=std_logic lab=E}
C {lab_pin.sym} 850 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -60 1 0 {name=l21 sig_type=std_logic lab=C1}
C {lab_pin.sym} 900 0 0 0 {name=l22 sig_type=std_logic lab=B1}
C {lab_pin.sym} 970 60 3 0 {name=l23 sig_type=std_logic lab=E}
C {lab_pin.sym} 1000 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -60 1 0 {name=l25 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1050 0 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1120 60 3 0 {name=l27 sig_type=std_logic lab=E}
C {lab_pin.sym} 1150 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -60 1 0 {name=l29 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1200 0 0 0 {name=l30 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1270 60 3 0 {name=l31 sig_type=std_logic lab=E}
C {lab_pin.sym} 1300 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -60 1 0 {name=l33 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1350 0 0 0 {name=l34 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1420 60 3 0 {name=l35 sig_type=std_logic lab=E}
C {lab_pin.sym} 1450 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1570 -60 1 0 {name=l37 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1500 0 0 0 {name=l38 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1570 60 3 0 {name=l39 sig_type=std_logic lab=E}
C {lab_pin.sym} 1600 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 190 1 0 {name=l41 sig_type=std_logic lab=C2}
C {lab_pin.sym} 150 250 0 0 {name=l42 sig_type=std_logic lab=B2}
C {lab_pin.sym} 220 310 3 0 {name=l43 sig_type=std_logic lab=E}
C {lab_pin.sym} 250 250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 440 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 500 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 560 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 440 1 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 560 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 440 1 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 500 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 560 3 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 440 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 500 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 560 3 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 440 1 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 500 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 560 3 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 440 1 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 500 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 560 3 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 440 1 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1050 500 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 560 3 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 500 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 440 1 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 500 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 560 3 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 500 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 440 1 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 500 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 560 3 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 500 0 1 {name=l80 sig_type=std_logic lab=VSS}
