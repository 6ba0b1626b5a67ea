v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {reference, one unit} 170 -130 0 0 0.4 0.4 {}
T {output, ten units} 170 120 0 0 0.4 0.4 {}
N 220 -30 220 -60 {lab=VDD}
N 180 0 150 0 {lab=G}
N 220 30 220 60 {lab=DREF}
N 220 0 250 0 {lab=VDD}
N 220 220 220 190 {lab=VDD}
N 180 250 150 250 {lab=G}
N 220 280 220 310 {lab=DOUT}
N 220 250 250 250 {lab=VDD}
N 370 220 370 190 {lab=VDD}
N 330 250 300 250 {lab=G}
N 370 280 370 310 {lab=DOUT}
N 370 250 400 250 {lab=VDD}
N 520 220 520 190 {lab=VDD}
N 480 250 450 250 {lab=G}
N 520 280 520 310 {lab=DOUT}
N 520 250 550 250 {lab=VDD}
N 670 220 670 190 {lab=VDD}
N 630 250 600 250 {lab=G}
N 670 280 670 310 {lab=DOUT}
N 670 250 700 250 {lab=VDD}
N 820 220 820 190 {lab=VDD}
N 780 250 750 250 {lab=G}
N 820 280 820 310 {lab=DOUT}
N 820 250 850 250 {lab=VDD}
N 970 220 970 190 {lab=VDD}
N 930 250 900 250 {lab=G}
N 970 280 970 310 {lab=DOUT}
N 970 250 1000 250 {lab=VDD}
N 1120 220 1120 190 {lab=VDD}
N 1080 250 1050 250 {lab=G}
N 1120 280 1120 310 {lab=DOUT}
N 1120 250 1150 250 {lab=VDD}
N 1270 220 1270 190 {lab=VDD}
N 1230 250 1200 250 {lab=G}
N 1270 280 1270 310 {lab=DOUT}
N 1270 250 1300 250 {lab=VDD}
N 1420 220 1420 190 {lab=VDD}
N 1380 250 1350 250 {lab=G}
N 1420 280 1420 310 {lab=DOUT}
N 1420 250 1450 250 {lab=VDD}
N 1570 220 1570 190 {lab=VDD}
N 1530 250 1500 250 {lab=G}
N 1570 280 1570 310 {lab=DOUT}
N 1570 250 1600 250 {lab=VDD}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=DREF}
C {iopin.sym} -100 -200 0 0 {name=p2 lab=DOUT}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=G}
C {iopin.sym} -100 -120 0 0 {name=p4 lab=VDD}
C {lab_pin.sym} 220 -60 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 60 3 0 {name=l3 sig_type=std_logic lab=DREF}
C {lab_pin.sym} 250 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MREF
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 190 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 250 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 310 3 0 {name=l7 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 250 250 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=MOUT1
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 190 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 250 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 370 310 3 0 {name=l11 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 400 250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 250 0 0 {name=MOUT2
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 190 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 250 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 520 310 3 0 {name=l15 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 550 250 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=MOUT3
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 670 190 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 250 0 0 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} 670 310 3 0 {name=l19 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 700 250 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 250 0 0 {name=MOUT4
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 190 1 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 250 0 0 {name=l22 sig_type=std_logic lab=G}
C {lab_pin.sym} 820 310 3 0 {name=l23 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 850 250 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 250 0 0 {name=MOUT5
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 970 190 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 250 0 0 {name=l26 sig_type=std_logic lab=G}
C {lab_pin.sym} 970 310 3 0 {name=l27 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1000 250 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 250 0 0 {name=MOUT6
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 190 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 250 0 0 {name=l30 sig_type=std_logic lab=G}
C {lab_pin.sym} 1120 310 3 0 {name=l31 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1150 250 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 250 0 0 {name=MOUT7
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1270 190 1 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 250 0 0 {name=l34 sig_type=std_logic lab=G}
C {lab_pin.sym} 1270 310 3 0 {name=l35 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1300 250 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 250 0 0 {name=MOUT8
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 190 1 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 250 0 0 {name=l38 sig_type=std_logic lab=G}
C {lab_pin.sym} 1420 310 3 0 {name=l39 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1450 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 250 0 0 {name=MOUT9
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1570 190 1 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 250 0 0 {name=l42 sig_type=std_logic lab=G}
C {lab_pin.sym} 1570 310 3 0 {name=l43 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1600 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 250 0 0 {name=MOUT10
l=10u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
