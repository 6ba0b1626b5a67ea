v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {reference, eight units} 170 -130 0 0 0.4 0.4 {}
N 200 -30 200 -60 {lab=TREF}
N 200 30 200 60 {lab=BREF}
N 350 -30 350 -60 {lab=TREF}
N 350 30 350 60 {lab=BREF}
N 500 -30 500 -60 {lab=TREF}
N 500 30 500 60 {lab=BREF}
N 650 -30 650 -60 {lab=TREF}
N 650 30 650 60 {lab=BREF}
N 800 -30 800 -60 {lab=TREF}
N 800 30 800 60 {lab=BREF}
N 950 -30 950 -60 {lab=TREF}
N 950 30 950 60 {lab=BREF}
N 1100 -30 1100 -60 {lab=TREF}
N 1100 30 1100 60 {lab=BREF}
N 1250 -30 1250 -60 {lab=TREF}
N 1250 30 1250 60 {lab=BREF}
T {VBE sampling, one unit} 170 120 0 0 0.4 0.4 {}
N 200 220 200 190 {lab=TVBE}
N 200 280 200 310 {lab=BVBE}
T {delta VBE sampling, eight units} 170 370 0 0 0.4 0.4 {}
N 200 470 200 440 {lab=TDVBE}
N 200 530 200 560 {lab=BDVBE}
N 350 470 350 440 {lab=TDVBE}
N 350 530 350 560 {lab=BDVBE}
N 500 470 500 440 {lab=TDVBE}
N 500 530 500 560 {lab=BDVBE}
N 650 470 650 440 {lab=TDVBE}
N 650 530 650 560 {lab=BDVBE}
N 800 470 800 440 {lab=TDVBE}
N 800 530 800 560 {lab=BDVBE}
N 950 470 950 440 {lab=TDVBE}
N 950 530 950 560 {lab=BDVBE}
N 1100 470 1100 440 {lab=TDVBE}
N 1100 530 1100 560 {lab=BDVBE}
N 1250 470 1250 440 {lab=TDVBE}
N 1250 530 1250 560 {lab=BDVBE}
T {integration, eight units} 170 620 0 0 0.4 0.4 {}
N 200 720 200 690 {lab=TINT}
N 200 780 200 810 {lab=BINT}
N 350 720 350 690 {lab=TINT}
N 350 780 350 810 {lab=BINT}
N 500 720 500 690 {lab=TINT}
N 500 780 500 810 {lab=BINT}
N 650 720 650 690 {lab=TINT}
N 650 780 650 810 {lab=BINT}
N 800 720 800 690 {lab=TINT}
N 800 780 800 810 {lab=BINT}
N 950 720 950 690 {lab=TINT}
N 950 780 950 810 {lab=BINT}
N 1100 720 1100 690 {lab=TINT}
N 1100 780 1100 810 {lab=BINT}
N 1250 720 1250 690 {lab=TINT}
N 1250 780 1250 810 {lab=BINT}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=TREF}
C {iopin.sym} -100 -200 0 0 {name=p2 lab=BREF}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=TVBE}
C {iopin.sym} -100 -120 0 0 {name=p4 lab=BVBE}
C {iopin.sym} -100 -80 0 0 {name=p5 lab=TDVBE}
C {iopin.sym} -100 -40 0 0 {name=p6 lab=BDVBE}
C {iopin.sym} -100 0 0 0 {name=p7 lab=TINT}
C {iopin.sym} -100 40 0 0 {name=p8 lab=BINT}
C {iopin.sym} -100 80 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 200 -60 1 0 {name=l1 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 200 60 3 0 {name=l2 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CREF1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 350 -60 1 0 {name=l3 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 350 60 3 0 {name=l4 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=CREF2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -60 1 0 {name=l5 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 500 60 3 0 {name=l6 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CREF3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 650 -60 1 0 {name=l7 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 650 60 3 0 {name=l8 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 650 0 0 0 {name=CREF4
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -60 1 0 {name=l9 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 800 60 3 0 {name=l10 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CREF5
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 950 -60 1 0 {name=l11 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 950 60 3 0 {name=l12 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 950 0 0 0 {name=CREF6
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 -60 1 0 {name=l13 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 1100 60 3 0 {name=l14 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CREF7
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1250 -60 1 0 {name=l15 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 1250 60 3 0 {name=l16 sig_type=std_logic lab=BREF}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=CREF8
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 190 1 0 {name=l17 sig_type=std_logic lab=TVBE}
C {lab_pin.sym} 200 310 3 0 {name=l18 sig_type=std_logic lab=BVBE}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=CVBE1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 440 1 0 {name=l19 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 200 560 3 0 {name=l20 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CDVBE1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 350 440 1 0 {name=l21 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 350 560 3 0 {name=l22 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 350 500 0 0 {name=CDVBE2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 440 1 0 {name=l23 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 500 560 3 0 {name=l24 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CDVBE3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 650 440 1 0 {name=l25 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 650 560 3 0 {name=l26 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 650 500 0 0 {name=CDVBE4
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 440 1 0 {name=l27 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 800 560 3 0 {name=l28 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CDVBE5
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 950 440 1 0 {name=l29 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 950 560 3 0 {name=l30 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 950 500 0 0 {name=CDVBE6
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 440 1 0 {name=l31 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 1100 560 3 0 {name=l32 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=CDVBE7
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1250 440 1 0 {name=l33 sig_type=std_logic lab=TDVBE}
C {lab_pin.sym} 1250 560 3 0 {name=l34 sig_type=std_logic lab=BDVBE}
C {sg13g2_pr/cap_cmim.sym} 1250 500 0 0 {name=CDVBE8
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 690 1 0 {name=l35 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 200 810 3 0 {name=l36 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=CINT1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 350 690 1 0 {name=l37 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 350 810 3 0 {name=l38 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 350 750 0 0 {name=CINT2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 690 1 0 {name=l39 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 500 810 3 0 {name=l40 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 500 750 0 0 {name=CINT3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 650 690 1 0 {name=l41 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 650 810 3 0 {name=l42 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 650 750 0 0 {name=CINT4
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 690 1 0 {name=l43 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 800 810 3 0 {name=l44 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 800 750 0 0 {name=CINT5
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 950 690 1 0 {name=l45 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 950 810 3 0 {name=l46 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 950 750 0 0 {name=CINT6
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 690 1 0 {name=l47 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 1100 810 3 0 {name=l48 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 1100 750 0 0 {name=CINT7
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1250 690 1 0 {name=l49 sig_type=std_logic lab=TINT}
C {lab_pin.sym} 1250 810 3 0 {name=l50 sig_type=std_logic lab=BINT}
C {sg13g2_pr/cap_cmim.sym} 1250 750 0 0 {name=CINT8
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
