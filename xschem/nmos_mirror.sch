v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/mirror_schematic.py from the rows and sizes in primitives/nmos_mirror.py} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=DREF}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=G}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF1_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=DREF}
C {lab_pin.sym} 20 -60 1 0 {name=l1 sig_type=std_logic lab=DREF}
N -20 0 -50 0 {lab=G}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=G}
N 20 30 20 60 {lab=REF1_1}
C {lab_pin.sym} 20 60 3 0 {name=l3 sig_type=std_logic lab=REF1_1}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MREF1_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 110 20 80 {lab=REF1_1}
C {lab_pin.sym} 20 80 1 0 {name=l5 sig_type=std_logic lab=REF1_1}
N -20 140 -50 140 {lab=G}
C {lab_pin.sym} -50 140 0 0 {name=l6 sig_type=std_logic lab=G}
N 20 170 20 200 {lab=REF1_2}
C {lab_pin.sym} 20 200 3 0 {name=l7 sig_type=std_logic lab=REF1_2}
N 20 140 50 140 {lab=VSS}
C {lab_pin.sym} 50 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MREF1_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 250 20 220 {lab=REF1_2}
C {lab_pin.sym} 20 220 1 0 {name=l9 sig_type=std_logic lab=REF1_2}
N -20 280 -50 280 {lab=G}
C {lab_pin.sym} -50 280 0 0 {name=l10 sig_type=std_logic lab=G}
N 20 310 20 340 {lab=VSS}
C {lab_pin.sym} 20 340 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 280 50 280 {lab=VSS}
C {lab_pin.sym} 50 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MREF2_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 -30 180 -60 {lab=DREF}
C {lab_pin.sym} 180 -60 1 0 {name=l13 sig_type=std_logic lab=DREF}
N 140 0 110 0 {lab=G}
C {lab_pin.sym} 110 0 0 0 {name=l14 sig_type=std_logic lab=G}
N 180 30 180 60 {lab=REF2_1}
C {lab_pin.sym} 180 60 3 0 {name=l15 sig_type=std_logic lab=REF2_1}
N 180 0 210 0 {lab=VSS}
C {lab_pin.sym} 210 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 140 0 0 {name=MREF2_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 110 180 80 {lab=REF2_1}
C {lab_pin.sym} 180 80 1 0 {name=l17 sig_type=std_logic lab=REF2_1}
N 140 140 110 140 {lab=G}
C {lab_pin.sym} 110 140 0 0 {name=l18 sig_type=std_logic lab=G}
N 180 170 180 200 {lab=REF2_2}
C {lab_pin.sym} 180 200 3 0 {name=l19 sig_type=std_logic lab=REF2_2}
N 180 140 210 140 {lab=VSS}
C {lab_pin.sym} 210 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 280 0 0 {name=MREF2_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 250 180 220 {lab=REF2_2}
C {lab_pin.sym} 180 220 1 0 {name=l21 sig_type=std_logic lab=REF2_2}
N 140 280 110 280 {lab=G}
C {lab_pin.sym} 110 280 0 0 {name=l22 sig_type=std_logic lab=G}
N 180 310 180 340 {lab=VSS}
C {lab_pin.sym} 180 340 3 0 {name=l23 sig_type=std_logic lab=VSS}
N 180 280 210 280 {lab=VSS}
C {lab_pin.sym} 210 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MOUT1_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 -30 340 -60 {lab=DOUT}
C {lab_pin.sym} 340 -60 1 0 {name=l25 sig_type=std_logic lab=DOUT}
N 300 0 270 0 {lab=G}
C {lab_pin.sym} 270 0 0 0 {name=l26 sig_type=std_logic lab=G}
N 340 30 340 60 {lab=OUT1_1}
C {lab_pin.sym} 340 60 3 0 {name=l27 sig_type=std_logic lab=OUT1_1}
N 340 0 370 0 {lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 140 0 0 {name=MOUT1_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 110 340 80 {lab=OUT1_1}
C {lab_pin.sym} 340 80 1 0 {name=l29 sig_type=std_logic lab=OUT1_1}
N 300 140 270 140 {lab=G}
C {lab_pin.sym} 270 140 0 0 {name=l30 sig_type=std_logic lab=G}
N 340 170 340 200 {lab=OUT1_2}
C {lab_pin.sym} 340 200 3 0 {name=l31 sig_type=std_logic lab=OUT1_2}
N 340 140 370 140 {lab=VSS}
C {lab_pin.sym} 370 140 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 280 0 0 {name=MOUT1_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 250 340 220 {lab=OUT1_2}
C {lab_pin.sym} 340 220 1 0 {name=l33 sig_type=std_logic lab=OUT1_2}
N 300 280 270 280 {lab=G}
C {lab_pin.sym} 270 280 0 0 {name=l34 sig_type=std_logic lab=G}
N 340 310 340 340 {lab=VSS}
C {lab_pin.sym} 340 340 3 0 {name=l35 sig_type=std_logic lab=VSS}
N 340 280 370 280 {lab=VSS}
C {lab_pin.sym} 370 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MOUT2_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 -30 500 -60 {lab=DOUT}
C {lab_pin.sym} 500 -60 1 0 {name=l37 sig_type=std_logic lab=DOUT}
N 460 0 430 0 {lab=G}
C {lab_pin.sym} 430 0 0 0 {name=l38 sig_type=std_logic lab=G}
N 500 30 500 60 {lab=OUT2_1}
C {lab_pin.sym} 500 60 3 0 {name=l39 sig_type=std_logic lab=OUT2_1}
N 500 0 530 0 {lab=VSS}
C {lab_pin.sym} 530 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 140 0 0 {name=MOUT2_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 110 500 80 {lab=OUT2_1}
C {lab_pin.sym} 500 80 1 0 {name=l41 sig_type=std_logic lab=OUT2_1}
N 460 140 430 140 {lab=G}
C {lab_pin.sym} 430 140 0 0 {name=l42 sig_type=std_logic lab=G}
N 500 170 500 200 {lab=OUT2_2}
C {lab_pin.sym} 500 200 3 0 {name=l43 sig_type=std_logic lab=OUT2_2}
N 500 140 530 140 {lab=VSS}
C {lab_pin.sym} 530 140 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 280 0 0 {name=MOUT2_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 250 500 220 {lab=OUT2_2}
C {lab_pin.sym} 500 220 1 0 {name=l45 sig_type=std_logic lab=OUT2_2}
N 460 280 430 280 {lab=G}
C {lab_pin.sym} 430 280 0 0 {name=l46 sig_type=std_logic lab=G}
N 500 310 500 340 {lab=VSS}
C {lab_pin.sym} 500 340 3 0 {name=l47 sig_type=std_logic lab=VSS}
N 500 280 530 280 {lab=VSS}
C {lab_pin.sym} 530 280 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MOUT3_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 -30 660 -60 {lab=DOUT}
C {lab_pin.sym} 660 -60 1 0 {name=l49 sig_type=std_logic lab=DOUT}
N 620 0 590 0 {lab=G}
C {lab_pin.sym} 590 0 0 0 {name=l50 sig_type=std_logic lab=G}
N 660 30 660 60 {lab=OUT3_1}
C {lab_pin.sym} 660 60 3 0 {name=l51 sig_type=std_logic lab=OUT3_1}
N 660 0 690 0 {lab=VSS}
C {lab_pin.sym} 690 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 140 0 0 {name=MOUT3_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 110 660 80 {lab=OUT3_1}
C {lab_pin.sym} 660 80 1 0 {name=l53 sig_type=std_logic lab=OUT3_1}
N 620 140 590 140 {lab=G}
C {lab_pin.sym} 590 140 0 0 {name=l54 sig_type=std_logic lab=G}
N 660 170 660 200 {lab=OUT3_2}
C {lab_pin.sym} 660 200 3 0 {name=l55 sig_type=std_logic lab=OUT3_2}
N 660 140 690 140 {lab=VSS}
C {lab_pin.sym} 690 140 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 280 0 0 {name=MOUT3_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 250 660 220 {lab=OUT3_2}
C {lab_pin.sym} 660 220 1 0 {name=l57 sig_type=std_logic lab=OUT3_2}
N 620 280 590 280 {lab=G}
C {lab_pin.sym} 590 280 0 0 {name=l58 sig_type=std_logic lab=G}
N 660 310 660 340 {lab=VSS}
C {lab_pin.sym} 660 340 3 0 {name=l59 sig_type=std_logic lab=VSS}
N 660 280 690 280 {lab=VSS}
C {lab_pin.sym} 690 280 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MOUT4_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -30 820 -60 {lab=DOUT}
C {lab_pin.sym} 820 -60 1 0 {name=l61 sig_type=std_logic lab=DOUT}
N 780 0 750 0 {lab=G}
C {lab_pin.sym} 750 0 0 0 {name=l62 sig_type=std_logic lab=G}
N 820 30 820 60 {lab=OUT4_1}
C {lab_pin.sym} 820 60 3 0 {name=l63 sig_type=std_logic lab=OUT4_1}
N 820 0 850 0 {lab=VSS}
C {lab_pin.sym} 850 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 0 0 {name=MOUT4_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 110 820 80 {lab=OUT4_1}
C {lab_pin.sym} 820 80 1 0 {name=l65 sig_type=std_logic lab=OUT4_1}
N 780 140 750 140 {lab=G}
C {lab_pin.sym} 750 140 0 0 {name=l66 sig_type=std_logic lab=G}
N 820 170 820 200 {lab=OUT4_2}
C {lab_pin.sym} 820 200 3 0 {name=l67 sig_type=std_logic lab=OUT4_2}
N 820 140 850 140 {lab=VSS}
C {lab_pin.sym} 850 140 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 280 0 0 {name=MOUT4_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 250 820 220 {lab=OUT4_2}
C {lab_pin.sym} 820 220 1 0 {name=l69 sig_type=std_logic lab=OUT4_2}
N 780 280 750 280 {lab=G}
C {lab_pin.sym} 750 280 0 0 {name=l70 sig_type=std_logic lab=G}
N 820 310 820 340 {lab=VSS}
C {lab_pin.sym} 820 340 3 0 {name=l71 sig_type=std_logic lab=VSS}
N 820 280 850 280 {lab=VSS}
C {lab_pin.sym} 850 280 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MOUT5_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 -30 980 -60 {lab=DOUT}
C {lab_pin.sym} 980 -60 1 0 {name=l73 sig_type=std_logic lab=DOUT}
N 940 0 910 0 {lab=G}
C {lab_pin.sym} 910 0 0 0 {name=l74 sig_type=std_logic lab=G}
N 980 30 980 60 {lab=OUT5_1}
C {lab_pin.sym} 980 60 3 0 {name=l75 sig_type=std_logic lab=OUT5_1}
N 980 0 1010 0 {lab=VSS}
C {lab_pin.sym} 1010 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 140 0 0 {name=MOUT5_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 110 980 80 {lab=OUT5_1}
C {lab_pin.sym} 980 80 1 0 {name=l77 sig_type=std_logic lab=OUT5_1}
N 940 140 910 140 {lab=G}
C {lab_pin.sym} 910 140 0 0 {name=l78 sig_type=std_logic lab=G}
N 980 170 980 200 {lab=OUT5_2}
C {lab_pin.sym} 980 200 3 0 {name=l79 sig_type=std_logic lab=OUT5_2}
N 980 140 1010 140 {lab=VSS}
C {lab_pin.sym} 1010 140 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 280 0 0 {name=MOUT5_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 250 980 220 {lab=OUT5_2}
C {lab_pin.sym} 980 220 1 0 {name=l81 sig_type=std_logic lab=OUT5_2}
N 940 280 910 280 {lab=G}
C {lab_pin.sym} 910 280 0 0 {name=l82 sig_type=std_logic lab=G}
N 980 310 980 340 {lab=VSS}
C {lab_pin.sym} 980 340 3 0 {name=l83 sig_type=std_logic lab=VSS}
N 980 280 1010 280 {lab=VSS}
C {lab_pin.sym} 1010 280 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MOUT6_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 -30 1140 -60 {lab=DOUT}
C {lab_pin.sym} 1140 -60 1 0 {name=l85 sig_type=std_logic lab=DOUT}
N 1100 0 1070 0 {lab=G}
C {lab_pin.sym} 1070 0 0 0 {name=l86 sig_type=std_logic lab=G}
N 1140 30 1140 60 {lab=OUT6_1}
C {lab_pin.sym} 1140 60 3 0 {name=l87 sig_type=std_logic lab=OUT6_1}
N 1140 0 1170 0 {lab=VSS}
C {lab_pin.sym} 1170 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 140 0 0 {name=MOUT6_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 110 1140 80 {lab=OUT6_1}
C {lab_pin.sym} 1140 80 1 0 {name=l89 sig_type=std_logic lab=OUT6_1}
N 1100 140 1070 140 {lab=G}
C {lab_pin.sym} 1070 140 0 0 {name=l90 sig_type=std_logic lab=G}
N 1140 170 1140 200 {lab=OUT6_2}
C {lab_pin.sym} 1140 200 3 0 {name=l91 sig_type=std_logic lab=OUT6_2}
N 1140 140 1170 140 {lab=VSS}
C {lab_pin.sym} 1170 140 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 280 0 0 {name=MOUT6_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 250 1140 220 {lab=OUT6_2}
C {lab_pin.sym} 1140 220 1 0 {name=l93 sig_type=std_logic lab=OUT6_2}
N 1100 280 1070 280 {lab=G}
C {lab_pin.sym} 1070 280 0 0 {name=l94 sig_type=std_logic lab=G}
N 1140 310 1140 340 {lab=VSS}
C {lab_pin.sym} 1140 340 3 0 {name=l95 sig_type=std_logic lab=VSS}
N 1140 280 1170 280 {lab=VSS}
C {lab_pin.sym} 1170 280 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MOUT7_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1300 -30 1300 -60 {lab=DOUT}
C {lab_pin.sym} 1300 -60 1 0 {name=l97 sig_type=std_logic lab=DOUT}
N 1260 0 1230 0 {lab=G}
C {lab_pin.sym} 1230 0 0 0 {name=l98 sig_type=std_logic lab=G}
N 1300 30 1300 60 {lab=OUT7_1}
C {lab_pin.sym} 1300 60 3 0 {name=l99 sig_type=std_logic lab=OUT7_1}
N 1300 0 1330 0 {lab=VSS}
C {lab_pin.sym} 1330 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 140 0 0 {name=MOUT7_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1300 110 1300 80 {lab=OUT7_1}
C {lab_pin.sym} 1300 80 1 0 {name=l101 sig_type=std_logic lab=OUT7_1}
N 1260 140 1230 140 {lab=G}
C {lab_pin.sym} 1230 140 0 0 {name=l102 sig_type=std_logic lab=G}
N 1300 170 1300 200 {lab=OUT7_2}
C {lab_pin.sym} 1300 200 3 0 {name=l103 sig_type=std_logic lab=OUT7_2}
N 1300 140 1330 140 {lab=VSS}
C {lab_pin.sym} 1330 140 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 280 0 0 {name=MOUT7_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1300 250 1300 220 {lab=OUT7_2}
C {lab_pin.sym} 1300 220 1 0 {name=l105 sig_type=std_logic lab=OUT7_2}
N 1260 280 1230 280 {lab=G}
C {lab_pin.sym} 1230 280 0 0 {name=l106 sig_type=std_logic lab=G}
N 1300 310 1300 340 {lab=VSS}
C {lab_pin.sym} 1300 340 3 0 {name=l107 sig_type=std_logic lab=VSS}
N 1300 280 1330 280 {lab=VSS}
C {lab_pin.sym} 1330 280 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MOUT8_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 -30 1460 -60 {lab=DOUT}
C {lab_pin.sym} 1460 -60 1 0 {name=l109 sig_type=std_logic lab=DOUT}
N 1420 0 1390 0 {lab=G}
C {lab_pin.sym} 1390 0 0 0 {name=l110 sig_type=std_logic lab=G}
N 1460 30 1460 60 {lab=OUT8_1}
C {lab_pin.sym} 1460 60 3 0 {name=l111 sig_type=std_logic lab=OUT8_1}
N 1460 0 1490 0 {lab=VSS}
C {lab_pin.sym} 1490 0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 140 0 0 {name=MOUT8_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 110 1460 80 {lab=OUT8_1}
C {lab_pin.sym} 1460 80 1 0 {name=l113 sig_type=std_logic lab=OUT8_1}
N 1420 140 1390 140 {lab=G}
C {lab_pin.sym} 1390 140 0 0 {name=l114 sig_type=std_logic lab=G}
N 1460 170 1460 200 {lab=OUT8_2}
C {lab_pin.sym} 1460 200 3 0 {name=l115 sig_type=std_logic lab=OUT8_2}
N 1460 140 1490 140 {lab=VSS}
C {lab_pin.sym} 1490 140 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 280 0 0 {name=MOUT8_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 250 1460 220 {lab=OUT8_2}
C {lab_pin.sym} 1460 220 1 0 {name=l117 sig_type=std_logic lab=OUT8_2}
N 1420 280 1390 280 {lab=G}
C {lab_pin.sym} 1390 280 0 0 {name=l118 sig_type=std_logic lab=G}
N 1460 310 1460 340 {lab=VSS}
C {lab_pin.sym} 1460 340 3 0 {name=l119 sig_type=std_logic lab=VSS}
N 1460 280 1490 280 {lab=VSS}
C {lab_pin.sym} 1490 280 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MOUT9_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1620 -30 1620 -60 {lab=DOUT}
C {lab_pin.sym} 1620 -60 1 0 {name=l121 sig_type=std_logic lab=DOUT}
N 1580 0 1550 0 {lab=G}
C {lab_pin.sym} 1550 0 0 0 {name=l122 sig_type=std_logic lab=G}
N 1620 30 1620 60 {lab=OUT9_1}
C {lab_pin.sym} 1620 60 3 0 {name=l123 sig_type=std_logic lab=OUT9_1}
N 1620 0 1650 0 {lab=VSS}
C {lab_pin.sym} 1650 0 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 140 0 0 {name=MOUT9_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1620 110 1620 80 {lab=OUT9_1}
C {lab_pin.sym} 1620 80 1 0 {name=l125 sig_type=std_logic lab=OUT9_1}
N 1580 140 1550 140 {lab=G}
C {lab_pin.sym} 1550 140 0 0 {name=l126 sig_type=std_logic lab=G}
N 1620 170 1620 200 {lab=OUT9_2}
C {lab_pin.sym} 1620 200 3 0 {name=l127 sig_type=std_logic lab=OUT9_2}
N 1620 140 1650 140 {lab=VSS}
C {lab_pin.sym} 1650 140 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 280 0 0 {name=MOUT9_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1620 250 1620 220 {lab=OUT9_2}
C {lab_pin.sym} 1620 220 1 0 {name=l129 sig_type=std_logic lab=OUT9_2}
N 1580 280 1550 280 {lab=G}
C {lab_pin.sym} 1550 280 0 0 {name=l130 sig_type=std_logic lab=G}
N 1620 310 1620 340 {lab=VSS}
C {lab_pin.sym} 1620 340 3 0 {name=l131 sig_type=std_logic lab=VSS}
N 1620 280 1650 280 {lab=VSS}
C {lab_pin.sym} 1650 280 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MOUT10_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -30 1780 -60 {lab=DOUT}
C {lab_pin.sym} 1780 -60 1 0 {name=l133 sig_type=std_logic lab=DOUT}
N 1740 0 1710 0 {lab=G}
C {lab_pin.sym} 1710 0 0 0 {name=l134 sig_type=std_logic lab=G}
N 1780 30 1780 60 {lab=OUT10_1}
C {lab_pin.sym} 1780 60 3 0 {name=l135 sig_type=std_logic lab=OUT10_1}
N 1780 0 1810 0 {lab=VSS}
C {lab_pin.sym} 1810 0 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 140 0 0 {name=MOUT10_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 110 1780 80 {lab=OUT10_1}
C {lab_pin.sym} 1780 80 1 0 {name=l137 sig_type=std_logic lab=OUT10_1}
N 1740 140 1710 140 {lab=G}
C {lab_pin.sym} 1710 140 0 0 {name=l138 sig_type=std_logic lab=G}
N 1780 170 1780 200 {lab=OUT10_2}
C {lab_pin.sym} 1780 200 3 0 {name=l139 sig_type=std_logic lab=OUT10_2}
N 1780 140 1810 140 {lab=VSS}
C {lab_pin.sym} 1810 140 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 280 0 0 {name=MOUT10_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 250 1780 220 {lab=OUT10_2}
C {lab_pin.sym} 1780 220 1 0 {name=l141 sig_type=std_logic lab=OUT10_2}
N 1740 280 1710 280 {lab=G}
C {lab_pin.sym} 1710 280 0 0 {name=l142 sig_type=std_logic lab=G}
N 1780 310 1780 340 {lab=VSS}
C {lab_pin.sym} 1780 340 3 0 {name=l143 sig_type=std_logic lab=VSS}
N 1780 280 1810 280 {lab=VSS}
C {lab_pin.sym} 1810 280 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MOUT11_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1940 -30 1940 -60 {lab=DOUT}
C {lab_pin.sym} 1940 -60 1 0 {name=l145 sig_type=std_logic lab=DOUT}
N 1900 0 1870 0 {lab=G}
C {lab_pin.sym} 1870 0 0 0 {name=l146 sig_type=std_logic lab=G}
N 1940 30 1940 60 {lab=OUT11_1}
C {lab_pin.sym} 1940 60 3 0 {name=l147 sig_type=std_logic lab=OUT11_1}
N 1940 0 1970 0 {lab=VSS}
C {lab_pin.sym} 1970 0 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 140 0 0 {name=MOUT11_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1940 110 1940 80 {lab=OUT11_1}
C {lab_pin.sym} 1940 80 1 0 {name=l149 sig_type=std_logic lab=OUT11_1}
N 1900 140 1870 140 {lab=G}
C {lab_pin.sym} 1870 140 0 0 {name=l150 sig_type=std_logic lab=G}
N 1940 170 1940 200 {lab=OUT11_2}
C {lab_pin.sym} 1940 200 3 0 {name=l151 sig_type=std_logic lab=OUT11_2}
N 1940 140 1970 140 {lab=VSS}
C {lab_pin.sym} 1970 140 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 280 0 0 {name=MOUT11_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1940 250 1940 220 {lab=OUT11_2}
C {lab_pin.sym} 1940 220 1 0 {name=l153 sig_type=std_logic lab=OUT11_2}
N 1900 280 1870 280 {lab=G}
C {lab_pin.sym} 1870 280 0 0 {name=l154 sig_type=std_logic lab=G}
N 1940 310 1940 340 {lab=VSS}
C {lab_pin.sym} 1940 340 3 0 {name=l155 sig_type=std_logic lab=VSS}
N 1940 280 1970 280 {lab=VSS}
C {lab_pin.sym} 1970 280 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MOUT12_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2100 -30 2100 -60 {lab=DOUT}
C {lab_pin.sym} 2100 -60 1 0 {name=l157 sig_type=std_logic lab=DOUT}
N 2060 0 2030 0 {lab=G}
C {lab_pin.sym} 2030 0 0 0 {name=l158 sig_type=std_logic lab=G}
N 2100 30 2100 60 {lab=OUT12_1}
C {lab_pin.sym} 2100 60 3 0 {name=l159 sig_type=std_logic lab=OUT12_1}
N 2100 0 2130 0 {lab=VSS}
C {lab_pin.sym} 2130 0 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 140 0 0 {name=MOUT12_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2100 110 2100 80 {lab=OUT12_1}
C {lab_pin.sym} 2100 80 1 0 {name=l161 sig_type=std_logic lab=OUT12_1}
N 2060 140 2030 140 {lab=G}
C {lab_pin.sym} 2030 140 0 0 {name=l162 sig_type=std_logic lab=G}
N 2100 170 2100 200 {lab=OUT12_2}
C {lab_pin.sym} 2100 200 3 0 {name=l163 sig_type=std_logic lab=OUT12_2}
N 2100 140 2130 140 {lab=VSS}
C {lab_pin.sym} 2130 140 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=MOUT12_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2100 250 2100 220 {lab=OUT12_2}
C {lab_pin.sym} 2100 220 1 0 {name=l165 sig_type=std_logic lab=OUT12_2}
N 2060 280 2030 280 {lab=G}
C {lab_pin.sym} 2030 280 0 0 {name=l166 sig_type=std_logic lab=G}
N 2100 310 2100 340 {lab=VSS}
C {lab_pin.sym} 2100 340 3 0 {name=l167 sig_type=std_logic lab=VSS}
N 2100 280 2130 280 {lab=VSS}
C {lab_pin.sym} 2130 280 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MOUT13_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2260 -30 2260 -60 {lab=DOUT}
C {lab_pin.sym} 2260 -60 1 0 {name=l169 sig_type=std_logic lab=DOUT}
N 2220 0 2190 0 {lab=G}
C {lab_pin.sym} 2190 0 0 0 {name=l170 sig_type=std_logic lab=G}
N 2260 30 2260 60 {lab=OUT13_1}
C {lab_pin.sym} 2260 60 3 0 {name=l171 sig_type=std_logic lab=OUT13_1}
N 2260 0 2290 0 {lab=VSS}
C {lab_pin.sym} 2290 0 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 140 0 0 {name=MOUT13_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2260 110 2260 80 {lab=OUT13_1}
C {lab_pin.sym} 2260 80 1 0 {name=l173 sig_type=std_logic lab=OUT13_1}
N 2220 140 2190 140 {lab=G}
C {lab_pin.sym} 2190 140 0 0 {name=l174 sig_type=std_logic lab=G}
N 2260 170 2260 200 {lab=OUT13_2}
C {lab_pin.sym} 2260 200 3 0 {name=l175 sig_type=std_logic lab=OUT13_2}
N 2260 140 2290 140 {lab=VSS}
C {lab_pin.sym} 2290 140 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 280 0 0 {name=MOUT13_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2260 250 2260 220 {lab=OUT13_2}
C {lab_pin.sym} 2260 220 1 0 {name=l177 sig_type=std_logic lab=OUT13_2}
N 2220 280 2190 280 {lab=G}
C {lab_pin.sym} 2190 280 0 0 {name=l178 sig_type=std_logic lab=G}
N 2260 310 2260 340 {lab=VSS}
C {lab_pin.sym} 2260 340 3 0 {name=l179 sig_type=std_logic lab=VSS}
N 2260 280 2290 280 {lab=VSS}
C {lab_pin.sym} 2290 280 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MOUT14_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 -30 2420 -60 {lab=DOUT}
C {lab_pin.sym} 2420 -60 1 0 {name=l181 sig_type=std_logic lab=DOUT}
N 2380 0 2350 0 {lab=G}
C {lab_pin.sym} 2350 0 0 0 {name=l182 sig_type=std_logic lab=G}
N 2420 30 2420 60 {lab=OUT14_1}
C {lab_pin.sym} 2420 60 3 0 {name=l183 sig_type=std_logic lab=OUT14_1}
N 2420 0 2450 0 {lab=VSS}
C {lab_pin.sym} 2450 0 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 140 0 0 {name=MOUT14_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 110 2420 80 {lab=OUT14_1}
C {lab_pin.sym} 2420 80 1 0 {name=l185 sig_type=std_logic lab=OUT14_1}
N 2380 140 2350 140 {lab=G}
C {lab_pin.sym} 2350 140 0 0 {name=l186 sig_type=std_logic lab=G}
N 2420 170 2420 200 {lab=OUT14_2}
C {lab_pin.sym} 2420 200 3 0 {name=l187 sig_type=std_logic lab=OUT14_2}
N 2420 140 2450 140 {lab=VSS}
C {lab_pin.sym} 2450 140 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 280 0 0 {name=MOUT14_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 250 2420 220 {lab=OUT14_2}
C {lab_pin.sym} 2420 220 1 0 {name=l189 sig_type=std_logic lab=OUT14_2}
N 2380 280 2350 280 {lab=G}
C {lab_pin.sym} 2350 280 0 0 {name=l190 sig_type=std_logic lab=G}
N 2420 310 2420 340 {lab=VSS}
C {lab_pin.sym} 2420 340 3 0 {name=l191 sig_type=std_logic lab=VSS}
N 2420 280 2450 280 {lab=VSS}
C {lab_pin.sym} 2450 280 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 0 0 0 {name=MOUT15_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2580 -30 2580 -60 {lab=DOUT}
C {lab_pin.sym} 2580 -60 1 0 {name=l193 sig_type=std_logic lab=DOUT}
N 2540 0 2510 0 {lab=G}
C {lab_pin.sym} 2510 0 0 0 {name=l194 sig_type=std_logic lab=G}
N 2580 30 2580 60 {lab=OUT15_1}
C {lab_pin.sym} 2580 60 3 0 {name=l195 sig_type=std_logic lab=OUT15_1}
N 2580 0 2610 0 {lab=VSS}
C {lab_pin.sym} 2610 0 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 140 0 0 {name=MOUT15_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2580 110 2580 80 {lab=OUT15_1}
C {lab_pin.sym} 2580 80 1 0 {name=l197 sig_type=std_logic lab=OUT15_1}
N 2540 140 2510 140 {lab=G}
C {lab_pin.sym} 2510 140 0 0 {name=l198 sig_type=std_logic lab=G}
N 2580 170 2580 200 {lab=OUT15_2}
C {lab_pin.sym} 2580 200 3 0 {name=l199 sig_type=std_logic lab=OUT15_2}
N 2580 140 2610 140 {lab=VSS}
C {lab_pin.sym} 2610 140 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 280 0 0 {name=MOUT15_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2580 250 2580 220 {lab=OUT15_2}
C {lab_pin.sym} 2580 220 1 0 {name=l201 sig_type=std_logic lab=OUT15_2}
N 2540 280 2510 280 {lab=G}
C {lab_pin.sym} 2510 280 0 0 {name=l202 sig_type=std_logic lab=G}
N 2580 310 2580 340 {lab=VSS}
C {lab_pin.sym} 2580 340 3 0 {name=l203 sig_type=std_logic lab=VSS}
N 2580 280 2610 280 {lab=VSS}
C {lab_pin.sym} 2610 280 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 0 0 0 {name=MOUT16_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2740 -30 2740 -60 {lab=DOUT}
C {lab_pin.sym} 2740 -60 1 0 {name=l205 sig_type=std_logic lab=DOUT}
N 2700 0 2670 0 {lab=G}
C {lab_pin.sym} 2670 0 0 0 {name=l206 sig_type=std_logic lab=G}
N 2740 30 2740 60 {lab=OUT16_1}
C {lab_pin.sym} 2740 60 3 0 {name=l207 sig_type=std_logic lab=OUT16_1}
N 2740 0 2770 0 {lab=VSS}
C {lab_pin.sym} 2770 0 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 140 0 0 {name=MOUT16_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2740 110 2740 80 {lab=OUT16_1}
C {lab_pin.sym} 2740 80 1 0 {name=l209 sig_type=std_logic lab=OUT16_1}
N 2700 140 2670 140 {lab=G}
C {lab_pin.sym} 2670 140 0 0 {name=l210 sig_type=std_logic lab=G}
N 2740 170 2740 200 {lab=OUT16_2}
C {lab_pin.sym} 2740 200 3 0 {name=l211 sig_type=std_logic lab=OUT16_2}
N 2740 140 2770 140 {lab=VSS}
C {lab_pin.sym} 2770 140 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 280 0 0 {name=MOUT16_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2740 250 2740 220 {lab=OUT16_2}
C {lab_pin.sym} 2740 220 1 0 {name=l213 sig_type=std_logic lab=OUT16_2}
N 2700 280 2670 280 {lab=G}
C {lab_pin.sym} 2670 280 0 0 {name=l214 sig_type=std_logic lab=G}
N 2740 310 2740 340 {lab=VSS}
C {lab_pin.sym} 2740 340 3 0 {name=l215 sig_type=std_logic lab=VSS}
N 2740 280 2770 280 {lab=VSS}
C {lab_pin.sym} 2770 280 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 0 0 0 {name=MOUT17_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2900 -30 2900 -60 {lab=DOUT}
C {lab_pin.sym} 2900 -60 1 0 {name=l217 sig_type=std_logic lab=DOUT}
N 2860 0 2830 0 {lab=G}
C {lab_pin.sym} 2830 0 0 0 {name=l218 sig_type=std_logic lab=G}
N 2900 30 2900 60 {lab=OUT17_1}
C {lab_pin.sym} 2900 60 3 0 {name=l219 sig_type=std_logic lab=OUT17_1}
N 2900 0 2930 0 {lab=VSS}
C {lab_pin.sym} 2930 0 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 140 0 0 {name=MOUT17_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2900 110 2900 80 {lab=OUT17_1}
C {lab_pin.sym} 2900 80 1 0 {name=l221 sig_type=std_logic lab=OUT17_1}
N 2860 140 2830 140 {lab=G}
C {lab_pin.sym} 2830 140 0 0 {name=l222 sig_type=std_logic lab=G}
N 2900 170 2900 200 {lab=OUT17_2}
C {lab_pin.sym} 2900 200 3 0 {name=l223 sig_type=std_logic lab=OUT17_2}
N 2900 140 2930 140 {lab=VSS}
C {lab_pin.sym} 2930 140 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 280 0 0 {name=MOUT17_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2900 250 2900 220 {lab=OUT17_2}
C {lab_pin.sym} 2900 220 1 0 {name=l225 sig_type=std_logic lab=OUT17_2}
N 2860 280 2830 280 {lab=G}
C {lab_pin.sym} 2830 280 0 0 {name=l226 sig_type=std_logic lab=G}
N 2900 310 2900 340 {lab=VSS}
C {lab_pin.sym} 2900 340 3 0 {name=l227 sig_type=std_logic lab=VSS}
N 2900 280 2930 280 {lab=VSS}
C {lab_pin.sym} 2930 280 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 0 0 0 {name=MOUT18_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3060 -30 3060 -60 {lab=DOUT}
C {lab_pin.sym} 3060 -60 1 0 {name=l229 sig_type=std_logic lab=DOUT}
N 3020 0 2990 0 {lab=G}
C {lab_pin.sym} 2990 0 0 0 {name=l230 sig_type=std_logic lab=G}
N 3060 30 3060 60 {lab=OUT18_1}
C {lab_pin.sym} 3060 60 3 0 {name=l231 sig_type=std_logic lab=OUT18_1}
N 3060 0 3090 0 {lab=VSS}
C {lab_pin.sym} 3090 0 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 140 0 0 {name=MOUT18_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3060 110 3060 80 {lab=OUT18_1}
C {lab_pin.sym} 3060 80 1 0 {name=l233 sig_type=std_logic lab=OUT18_1}
N 3020 140 2990 140 {lab=G}
C {lab_pin.sym} 2990 140 0 0 {name=l234 sig_type=std_logic lab=G}
N 3060 170 3060 200 {lab=OUT18_2}
C {lab_pin.sym} 3060 200 3 0 {name=l235 sig_type=std_logic lab=OUT18_2}
N 3060 140 3090 140 {lab=VSS}
C {lab_pin.sym} 3090 140 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 280 0 0 {name=MOUT18_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3060 250 3060 220 {lab=OUT18_2}
C {lab_pin.sym} 3060 220 1 0 {name=l237 sig_type=std_logic lab=OUT18_2}
N 3020 280 2990 280 {lab=G}
C {lab_pin.sym} 2990 280 0 0 {name=l238 sig_type=std_logic lab=G}
N 3060 310 3060 340 {lab=VSS}
C {lab_pin.sym} 3060 340 3 0 {name=l239 sig_type=std_logic lab=VSS}
N 3060 280 3090 280 {lab=VSS}
C {lab_pin.sym} 3090 280 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=MOUT19_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3220 -30 3220 -60 {lab=DOUT}
C {lab_pin.sym} 3220 -60 1 0 {name=l241 sig_type=std_logic lab=DOUT}
N 3180 0 3150 0 {lab=G}
C {lab_pin.sym} 3150 0 0 0 {name=l242 sig_type=std_logic lab=G}
N 3220 30 3220 60 {lab=OUT19_1}
C {lab_pin.sym} 3220 60 3 0 {name=l243 sig_type=std_logic lab=OUT19_1}
N 3220 0 3250 0 {lab=VSS}
C {lab_pin.sym} 3250 0 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 140 0 0 {name=MOUT19_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3220 110 3220 80 {lab=OUT19_1}
C {lab_pin.sym} 3220 80 1 0 {name=l245 sig_type=std_logic lab=OUT19_1}
N 3180 140 3150 140 {lab=G}
C {lab_pin.sym} 3150 140 0 0 {name=l246 sig_type=std_logic lab=G}
N 3220 170 3220 200 {lab=OUT19_2}
C {lab_pin.sym} 3220 200 3 0 {name=l247 sig_type=std_logic lab=OUT19_2}
N 3220 140 3250 140 {lab=VSS}
C {lab_pin.sym} 3250 140 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 280 0 0 {name=MOUT19_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3220 250 3220 220 {lab=OUT19_2}
C {lab_pin.sym} 3220 220 1 0 {name=l249 sig_type=std_logic lab=OUT19_2}
N 3180 280 3150 280 {lab=G}
C {lab_pin.sym} 3150 280 0 0 {name=l250 sig_type=std_logic lab=G}
N 3220 310 3220 340 {lab=VSS}
C {lab_pin.sym} 3220 340 3 0 {name=l251 sig_type=std_logic lab=VSS}
N 3220 280 3250 280 {lab=VSS}
C {lab_pin.sym} 3250 280 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 0 0 0 {name=MOUT20_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3380 -30 3380 -60 {lab=DOUT}
C {lab_pin.sym} 3380 -60 1 0 {name=l253 sig_type=std_logic lab=DOUT}
N 3340 0 3310 0 {lab=G}
C {lab_pin.sym} 3310 0 0 0 {name=l254 sig_type=std_logic lab=G}
N 3380 30 3380 60 {lab=OUT20_1}
C {lab_pin.sym} 3380 60 3 0 {name=l255 sig_type=std_logic lab=OUT20_1}
N 3380 0 3410 0 {lab=VSS}
C {lab_pin.sym} 3410 0 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 140 0 0 {name=MOUT20_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3380 110 3380 80 {lab=OUT20_1}
C {lab_pin.sym} 3380 80 1 0 {name=l257 sig_type=std_logic lab=OUT20_1}
N 3340 140 3310 140 {lab=G}
C {lab_pin.sym} 3310 140 0 0 {name=l258 sig_type=std_logic lab=G}
N 3380 170 3380 200 {lab=OUT20_2}
C {lab_pin.sym} 3380 200 3 0 {name=l259 sig_type=std_logic lab=OUT20_2}
N 3380 140 3410 140 {lab=VSS}
C {lab_pin.sym} 3410 140 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 280 0 0 {name=MOUT20_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3380 250 3380 220 {lab=OUT20_2}
C {lab_pin.sym} 3380 220 1 0 {name=l261 sig_type=std_logic lab=OUT20_2}
N 3340 280 3310 280 {lab=G}
C {lab_pin.sym} 3310 280 0 0 {name=l262 sig_type=std_logic lab=G}
N 3380 310 3380 340 {lab=VSS}
C {lab_pin.sym} 3380 340 3 0 {name=l263 sig_type=std_logic lab=VSS}
N 3380 280 3410 280 {lab=VSS}
C {lab_pin.sym} 3410 280 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 0 0 0 {name=MDUMMY1_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3540 -30 3540 -60 {lab=VSS}
C {lab_pin.sym} 3540 -60 1 0 {name=l265 sig_type=std_logic lab=VSS}
N 3500 0 3470 0 {lab=VSS}
C {lab_pin.sym} 3470 0 0 0 {name=l266 sig_type=std_logic lab=VSS}
N 3540 30 3540 60 {lab=DUMMY1_1}
C {lab_pin.sym} 3540 60 3 0 {name=l267 sig_type=std_logic lab=DUMMY1_1}
N 3540 0 3570 0 {lab=VSS}
C {lab_pin.sym} 3570 0 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 140 0 0 {name=MDUMMY1_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3540 110 3540 80 {lab=DUMMY1_1}
C {lab_pin.sym} 3540 80 1 0 {name=l269 sig_type=std_logic lab=DUMMY1_1}
N 3500 140 3470 140 {lab=VSS}
C {lab_pin.sym} 3470 140 0 0 {name=l270 sig_type=std_logic lab=VSS}
N 3540 170 3540 200 {lab=DUMMY1_2}
C {lab_pin.sym} 3540 200 3 0 {name=l271 sig_type=std_logic lab=DUMMY1_2}
N 3540 140 3570 140 {lab=VSS}
C {lab_pin.sym} 3570 140 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 280 0 0 {name=MDUMMY1_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3540 250 3540 220 {lab=DUMMY1_2}
C {lab_pin.sym} 3540 220 1 0 {name=l273 sig_type=std_logic lab=DUMMY1_2}
N 3500 280 3470 280 {lab=VSS}
C {lab_pin.sym} 3470 280 0 0 {name=l274 sig_type=std_logic lab=VSS}
N 3540 310 3540 340 {lab=VSS}
C {lab_pin.sym} 3540 340 3 0 {name=l275 sig_type=std_logic lab=VSS}
N 3540 280 3570 280 {lab=VSS}
C {lab_pin.sym} 3570 280 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 0 0 0 {name=MDUMMY2_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3700 -30 3700 -60 {lab=VSS}
C {lab_pin.sym} 3700 -60 1 0 {name=l277 sig_type=std_logic lab=VSS}
N 3660 0 3630 0 {lab=VSS}
C {lab_pin.sym} 3630 0 0 0 {name=l278 sig_type=std_logic lab=VSS}
N 3700 30 3700 60 {lab=DUMMY2_1}
C {lab_pin.sym} 3700 60 3 0 {name=l279 sig_type=std_logic lab=DUMMY2_1}
N 3700 0 3730 0 {lab=VSS}
C {lab_pin.sym} 3730 0 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 140 0 0 {name=MDUMMY2_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3700 110 3700 80 {lab=DUMMY2_1}
C {lab_pin.sym} 3700 80 1 0 {name=l281 sig_type=std_logic lab=DUMMY2_1}
N 3660 140 3630 140 {lab=VSS}
C {lab_pin.sym} 3630 140 0 0 {name=l282 sig_type=std_logic lab=VSS}
N 3700 170 3700 200 {lab=DUMMY2_2}
C {lab_pin.sym} 3700 200 3 0 {name=l283 sig_type=std_logic lab=DUMMY2_2}
N 3700 140 3730 140 {lab=VSS}
C {lab_pin.sym} 3730 140 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 280 0 0 {name=MDUMMY2_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3700 250 3700 220 {lab=DUMMY2_2}
C {lab_pin.sym} 3700 220 1 0 {name=l285 sig_type=std_logic lab=DUMMY2_2}
N 3660 280 3630 280 {lab=VSS}
C {lab_pin.sym} 3630 280 0 0 {name=l286 sig_type=std_logic lab=VSS}
N 3700 310 3700 340 {lab=VSS}
C {lab_pin.sym} 3700 340 3 0 {name=l287 sig_type=std_logic lab=VSS}
N 3700 280 3730 280 {lab=VSS}
C {lab_pin.sym} 3730 280 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MDUMMY3_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 570 20 540 {lab=VSS}
C {lab_pin.sym} 20 540 1 0 {name=l289 sig_type=std_logic lab=VSS}
N -20 600 -50 600 {lab=VSS}
C {lab_pin.sym} -50 600 0 0 {name=l290 sig_type=std_logic lab=VSS}
N 20 630 20 660 {lab=DUMMY3_1}
C {lab_pin.sym} 20 660 3 0 {name=l291 sig_type=std_logic lab=DUMMY3_1}
N 20 600 50 600 {lab=VSS}
C {lab_pin.sym} 50 600 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MDUMMY3_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 710 20 680 {lab=DUMMY3_1}
C {lab_pin.sym} 20 680 1 0 {name=l293 sig_type=std_logic lab=DUMMY3_1}
N -20 740 -50 740 {lab=VSS}
C {lab_pin.sym} -50 740 0 0 {name=l294 sig_type=std_logic lab=VSS}
N 20 770 20 800 {lab=DUMMY3_2}
C {lab_pin.sym} 20 800 3 0 {name=l295 sig_type=std_logic lab=DUMMY3_2}
N 20 740 50 740 {lab=VSS}
C {lab_pin.sym} 50 740 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MDUMMY3_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 850 20 820 {lab=DUMMY3_2}
C {lab_pin.sym} 20 820 1 0 {name=l297 sig_type=std_logic lab=DUMMY3_2}
N -20 880 -50 880 {lab=VSS}
C {lab_pin.sym} -50 880 0 0 {name=l298 sig_type=std_logic lab=VSS}
N 20 910 20 940 {lab=VSS}
C {lab_pin.sym} 20 940 3 0 {name=l299 sig_type=std_logic lab=VSS}
N 20 880 50 880 {lab=VSS}
C {lab_pin.sym} 50 880 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 600 0 0 {name=MDUMMY4_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 570 180 540 {lab=VSS}
C {lab_pin.sym} 180 540 1 0 {name=l301 sig_type=std_logic lab=VSS}
N 140 600 110 600 {lab=VSS}
C {lab_pin.sym} 110 600 0 0 {name=l302 sig_type=std_logic lab=VSS}
N 180 630 180 660 {lab=DUMMY4_1}
C {lab_pin.sym} 180 660 3 0 {name=l303 sig_type=std_logic lab=DUMMY4_1}
N 180 600 210 600 {lab=VSS}
C {lab_pin.sym} 210 600 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 740 0 0 {name=MDUMMY4_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 710 180 680 {lab=DUMMY4_1}
C {lab_pin.sym} 180 680 1 0 {name=l305 sig_type=std_logic lab=DUMMY4_1}
N 140 740 110 740 {lab=VSS}
C {lab_pin.sym} 110 740 0 0 {name=l306 sig_type=std_logic lab=VSS}
N 180 770 180 800 {lab=DUMMY4_2}
C {lab_pin.sym} 180 800 3 0 {name=l307 sig_type=std_logic lab=DUMMY4_2}
N 180 740 210 740 {lab=VSS}
C {lab_pin.sym} 210 740 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 880 0 0 {name=MDUMMY4_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 850 180 820 {lab=DUMMY4_2}
C {lab_pin.sym} 180 820 1 0 {name=l309 sig_type=std_logic lab=DUMMY4_2}
N 140 880 110 880 {lab=VSS}
C {lab_pin.sym} 110 880 0 0 {name=l310 sig_type=std_logic lab=VSS}
N 180 910 180 940 {lab=VSS}
C {lab_pin.sym} 180 940 3 0 {name=l311 sig_type=std_logic lab=VSS}
N 180 880 210 880 {lab=VSS}
C {lab_pin.sym} 210 880 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MDUMMY5_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 570 340 540 {lab=VSS}
C {lab_pin.sym} 340 540 1 0 {name=l313 sig_type=std_logic lab=VSS}
N 300 600 270 600 {lab=VSS}
C {lab_pin.sym} 270 600 0 0 {name=l314 sig_type=std_logic lab=VSS}
N 340 630 340 660 {lab=DUMMY5_1}
C {lab_pin.sym} 340 660 3 0 {name=l315 sig_type=std_logic lab=DUMMY5_1}
N 340 600 370 600 {lab=VSS}
C {lab_pin.sym} 370 600 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 740 0 0 {name=MDUMMY5_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 710 340 680 {lab=DUMMY5_1}
C {lab_pin.sym} 340 680 1 0 {name=l317 sig_type=std_logic lab=DUMMY5_1}
N 300 740 270 740 {lab=VSS}
C {lab_pin.sym} 270 740 0 0 {name=l318 sig_type=std_logic lab=VSS}
N 340 770 340 800 {lab=DUMMY5_2}
C {lab_pin.sym} 340 800 3 0 {name=l319 sig_type=std_logic lab=DUMMY5_2}
N 340 740 370 740 {lab=VSS}
C {lab_pin.sym} 370 740 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 880 0 0 {name=MDUMMY5_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 850 340 820 {lab=DUMMY5_2}
C {lab_pin.sym} 340 820 1 0 {name=l321 sig_type=std_logic lab=DUMMY5_2}
N 300 880 270 880 {lab=VSS}
C {lab_pin.sym} 270 880 0 0 {name=l322 sig_type=std_logic lab=VSS}
N 340 910 340 940 {lab=VSS}
C {lab_pin.sym} 340 940 3 0 {name=l323 sig_type=std_logic lab=VSS}
N 340 880 370 880 {lab=VSS}
C {lab_pin.sym} 370 880 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MDUMMY6_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 570 500 540 {lab=VSS}
C {lab_pin.sym} 500 540 1 0 {name=l325 sig_type=std_logic lab=VSS}
N 460 600 430 600 {lab=VSS}
C {lab_pin.sym} 430 600 0 0 {name=l326 sig_type=std_logic lab=VSS}
N 500 630 500 660 {lab=DUMMY6_1}
C {lab_pin.sym} 500 660 3 0 {name=l327 sig_type=std_logic lab=DUMMY6_1}
N 500 600 530 600 {lab=VSS}
C {lab_pin.sym} 530 600 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 740 0 0 {name=MDUMMY6_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 710 500 680 {lab=DUMMY6_1}
C {lab_pin.sym} 500 680 1 0 {name=l329 sig_type=std_logic lab=DUMMY6_1}
N 460 740 430 740 {lab=VSS}
C {lab_pin.sym} 430 740 0 0 {name=l330 sig_type=std_logic lab=VSS}
N 500 770 500 800 {lab=DUMMY6_2}
C {lab_pin.sym} 500 800 3 0 {name=l331 sig_type=std_logic lab=DUMMY6_2}
N 500 740 530 740 {lab=VSS}
C {lab_pin.sym} 530 740 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 880 0 0 {name=MDUMMY6_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 850 500 820 {lab=DUMMY6_2}
C {lab_pin.sym} 500 820 1 0 {name=l333 sig_type=std_logic lab=DUMMY6_2}
N 460 880 430 880 {lab=VSS}
C {lab_pin.sym} 430 880 0 0 {name=l334 sig_type=std_logic lab=VSS}
N 500 910 500 940 {lab=VSS}
C {lab_pin.sym} 500 940 3 0 {name=l335 sig_type=std_logic lab=VSS}
N 500 880 530 880 {lab=VSS}
C {lab_pin.sym} 530 880 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 0 0 {name=MDUMMY7_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 570 660 540 {lab=VSS}
C {lab_pin.sym} 660 540 1 0 {name=l337 sig_type=std_logic lab=VSS}
N 620 600 590 600 {lab=VSS}
C {lab_pin.sym} 590 600 0 0 {name=l338 sig_type=std_logic lab=VSS}
N 660 630 660 660 {lab=DUMMY7_1}
C {lab_pin.sym} 660 660 3 0 {name=l339 sig_type=std_logic lab=DUMMY7_1}
N 660 600 690 600 {lab=VSS}
C {lab_pin.sym} 690 600 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 740 0 0 {name=MDUMMY7_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 710 660 680 {lab=DUMMY7_1}
C {lab_pin.sym} 660 680 1 0 {name=l341 sig_type=std_logic lab=DUMMY7_1}
N 620 740 590 740 {lab=VSS}
C {lab_pin.sym} 590 740 0 0 {name=l342 sig_type=std_logic lab=VSS}
N 660 770 660 800 {lab=DUMMY7_2}
C {lab_pin.sym} 660 800 3 0 {name=l343 sig_type=std_logic lab=DUMMY7_2}
N 660 740 690 740 {lab=VSS}
C {lab_pin.sym} 690 740 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 880 0 0 {name=MDUMMY7_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 850 660 820 {lab=DUMMY7_2}
C {lab_pin.sym} 660 820 1 0 {name=l345 sig_type=std_logic lab=DUMMY7_2}
N 620 880 590 880 {lab=VSS}
C {lab_pin.sym} 590 880 0 0 {name=l346 sig_type=std_logic lab=VSS}
N 660 910 660 940 {lab=VSS}
C {lab_pin.sym} 660 940 3 0 {name=l347 sig_type=std_logic lab=VSS}
N 660 880 690 880 {lab=VSS}
C {lab_pin.sym} 690 880 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MDUMMY8_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 570 820 540 {lab=VSS}
C {lab_pin.sym} 820 540 1 0 {name=l349 sig_type=std_logic lab=VSS}
N 780 600 750 600 {lab=VSS}
C {lab_pin.sym} 750 600 0 0 {name=l350 sig_type=std_logic lab=VSS}
N 820 630 820 660 {lab=DUMMY8_1}
C {lab_pin.sym} 820 660 3 0 {name=l351 sig_type=std_logic lab=DUMMY8_1}
N 820 600 850 600 {lab=VSS}
C {lab_pin.sym} 850 600 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 740 0 0 {name=MDUMMY8_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 710 820 680 {lab=DUMMY8_1}
C {lab_pin.sym} 820 680 1 0 {name=l353 sig_type=std_logic lab=DUMMY8_1}
N 780 740 750 740 {lab=VSS}
C {lab_pin.sym} 750 740 0 0 {name=l354 sig_type=std_logic lab=VSS}
N 820 770 820 800 {lab=DUMMY8_2}
C {lab_pin.sym} 820 800 3 0 {name=l355 sig_type=std_logic lab=DUMMY8_2}
N 820 740 850 740 {lab=VSS}
C {lab_pin.sym} 850 740 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=MDUMMY8_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 850 820 820 {lab=DUMMY8_2}
C {lab_pin.sym} 820 820 1 0 {name=l357 sig_type=std_logic lab=DUMMY8_2}
N 780 880 750 880 {lab=VSS}
C {lab_pin.sym} 750 880 0 0 {name=l358 sig_type=std_logic lab=VSS}
N 820 910 820 940 {lab=VSS}
C {lab_pin.sym} 820 940 3 0 {name=l359 sig_type=std_logic lab=VSS}
N 820 880 850 880 {lab=VSS}
C {lab_pin.sym} 850 880 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MDUMMY9_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 570 980 540 {lab=VSS}
C {lab_pin.sym} 980 540 1 0 {name=l361 sig_type=std_logic lab=VSS}
N 940 600 910 600 {lab=VSS}
C {lab_pin.sym} 910 600 0 0 {name=l362 sig_type=std_logic lab=VSS}
N 980 630 980 660 {lab=DUMMY9_1}
C {lab_pin.sym} 980 660 3 0 {name=l363 sig_type=std_logic lab=DUMMY9_1}
N 980 600 1010 600 {lab=VSS}
C {lab_pin.sym} 1010 600 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 740 0 0 {name=MDUMMY9_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 710 980 680 {lab=DUMMY9_1}
C {lab_pin.sym} 980 680 1 0 {name=l365 sig_type=std_logic lab=DUMMY9_1}
N 940 740 910 740 {lab=VSS}
C {lab_pin.sym} 910 740 0 0 {name=l366 sig_type=std_logic lab=VSS}
N 980 770 980 800 {lab=DUMMY9_2}
C {lab_pin.sym} 980 800 3 0 {name=l367 sig_type=std_logic lab=DUMMY9_2}
N 980 740 1010 740 {lab=VSS}
C {lab_pin.sym} 1010 740 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 880 0 0 {name=MDUMMY9_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 850 980 820 {lab=DUMMY9_2}
C {lab_pin.sym} 980 820 1 0 {name=l369 sig_type=std_logic lab=DUMMY9_2}
N 940 880 910 880 {lab=VSS}
C {lab_pin.sym} 910 880 0 0 {name=l370 sig_type=std_logic lab=VSS}
N 980 910 980 940 {lab=VSS}
C {lab_pin.sym} 980 940 3 0 {name=l371 sig_type=std_logic lab=VSS}
N 980 880 1010 880 {lab=VSS}
C {lab_pin.sym} 1010 880 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 600 0 0 {name=MDUMMY10_1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 570 1140 540 {lab=VSS}
C {lab_pin.sym} 1140 540 1 0 {name=l373 sig_type=std_logic lab=VSS}
N 1100 600 1070 600 {lab=VSS}
C {lab_pin.sym} 1070 600 0 0 {name=l374 sig_type=std_logic lab=VSS}
N 1140 630 1140 660 {lab=DUMMY10_1}
C {lab_pin.sym} 1140 660 3 0 {name=l375 sig_type=std_logic lab=DUMMY10_1}
N 1140 600 1170 600 {lab=VSS}
C {lab_pin.sym} 1170 600 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 740 0 0 {name=MDUMMY10_2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 710 1140 680 {lab=DUMMY10_1}
C {lab_pin.sym} 1140 680 1 0 {name=l377 sig_type=std_logic lab=DUMMY10_1}
N 1100 740 1070 740 {lab=VSS}
C {lab_pin.sym} 1070 740 0 0 {name=l378 sig_type=std_logic lab=VSS}
N 1140 770 1140 800 {lab=DUMMY10_2}
C {lab_pin.sym} 1140 800 3 0 {name=l379 sig_type=std_logic lab=DUMMY10_2}
N 1140 740 1170 740 {lab=VSS}
C {lab_pin.sym} 1170 740 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 880 0 0 {name=MDUMMY10_3
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 850 1140 820 {lab=DUMMY10_2}
C {lab_pin.sym} 1140 820 1 0 {name=l381 sig_type=std_logic lab=DUMMY10_2}
N 1100 880 1070 880 {lab=VSS}
C {lab_pin.sym} 1070 880 0 0 {name=l382 sig_type=std_logic lab=VSS}
N 1140 910 1140 940 {lab=VSS}
C {lab_pin.sym} 1140 940 3 0 {name=l383 sig_type=std_logic lab=VSS}
N 1140 880 1170 880 {lab=VSS}
C {lab_pin.sym} 1170 880 0 1 {name=l384 sig_type=std_logic lab=VSS}
