v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input A, four units} 170 -130 0 0 0.4 0.4 {}
T {input B, four units} 170 120 0 0 0.4 0.4 {}
N 220 -30 220 -60 {lab=DA}
N 180 0 150 0 {lab=GA}
N 220 30 220 60 {lab=S}
N 220 0 250 0 {lab=VSS}
N 370 -30 370 -60 {lab=DA}
N 330 0 300 0 {lab=GA}
N 370 30 370 60 {lab=S}
N 370 0 400 0 {lab=VSS}
N 520 -30 520 -60 {lab=DA}
N 480 0 450 0 {lab=GA}
N 520 30 520 60 {lab=S}
N 520 0 550 0 {lab=VSS}
N 670 -30 670 -60 {lab=DA}
N 630 0 600 0 {lab=GA}
N 670 30 670 60 {lab=S}
N 670 0 700 0 {lab=VSS}
N 220 220 220 190 {lab=DB}
N 180 250 150 250 {lab=GB}
N 220 280 220 310 {lab=S}
N 220 250 250 250 {lab=VSS}
N 370 220 370 190 {lab=DB}
N 330 250 300 250 {lab=GB}
N 370 280 370 310 {lab=S}
N 370 250 400 250 {lab=VSS}
N 520 220 520 190 {lab=DB}
N 480 250 450 250 {lab=GB}
N 520 280 520 310 {lab=S}
N 520 250 550 250 {lab=VSS}
N 670 220 670 190 {lab=DB}
N 630 250 600 250 {lab=GB}
N 670 280 670 310 {lab=S}
N 670 250 700 250 {lab=VSS}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=DA}
C {iopin.sym} -100 -200 0 0 {name=p2 lab=DB}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=GA}
C {iopin.sym} -100 -120 0 0 {name=p4 lab=GB}
C {iopin.sym} -100 -80 0 0 {name=p5 lab=S}
C {iopin.sym} -100 -40 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} 220 -60 1 0 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} 150 0 0 0 {name=l2 sig_type=std_logic lab=GA}
C {lab_pin.sym} 220 60 3 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 250 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MA1
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 -60 1 0 {name=l5 sig_type=std_logic lab=DA}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=GA}
C {lab_pin.sym} 370 60 3 0 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 0 0 0 {name=MA2
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -60 1 0 {name=l9 sig_type=std_logic lab=DA}
C {lab_pin.sym} 450 0 0 0 {name=l10 sig_type=std_logic lab=GA}
C {lab_pin.sym} 520 60 3 0 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 550 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MA3
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 -60 1 0 {name=l13 sig_type=std_logic lab=DA}
C {lab_pin.sym} 600 0 0 0 {name=l14 sig_type=std_logic lab=GA}
C {lab_pin.sym} 670 60 3 0 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 0 0 0 {name=MA4
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 190 1 0 {name=l17 sig_type=std_logic lab=DB}
C {lab_pin.sym} 150 250 0 0 {name=l18 sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 310 3 0 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 250 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=MB1
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 190 1 0 {name=l21 sig_type=std_logic lab=DB}
C {lab_pin.sym} 300 250 0 0 {name=l22 sig_type=std_logic lab=GB}
C {lab_pin.sym} 370 310 3 0 {name=l23 sig_type=std_logic lab=S}
C {lab_pin.sym} 400 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 250 0 0 {name=MB2
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 190 1 0 {name=l25 sig_type=std_logic lab=DB}
C {lab_pin.sym} 450 250 0 0 {name=l26 sig_type=std_logic lab=GB}
C {lab_pin.sym} 520 310 3 0 {name=l27 sig_type=std_logic lab=S}
C {lab_pin.sym} 550 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=MB3
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 190 1 0 {name=l29 sig_type=std_logic lab=DB}
C {lab_pin.sym} 600 250 0 0 {name=l30 sig_type=std_logic lab=GB}
C {lab_pin.sym} 670 310 3 0 {name=l31 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 250 0 0 {name=MB4
l=5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
