v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/string_schematic.py from the counts in primitives/rppd_string.py} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=P}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=A}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=B}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=N}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}
T {R2, 2 units} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2_1
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 -30 0 -60 {lab=P}
C {lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=P}
N 0 30 0 60 {lab=R2_1}
C {lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=R2_1}
C {sg13g2_pr/rppd.sym} 80 0 0 0 {name=R2_2
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 80 -30 80 -60 {lab=R2_1}
C {lab_pin.sym} 80 -60 1 0 {name=l3 sig_type=std_logic lab=R2_1}
N 80 30 80 60 {lab=A}
C {lab_pin.sym} 80 60 3 0 {name=l4 sig_type=std_logic lab=A}
T {R3, 4 units} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3_1
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 170 0 140 {lab=A}
C {lab_pin.sym} 0 140 1 0 {name=l5 sig_type=std_logic lab=A}
N 0 230 0 260 {lab=R3_1}
C {lab_pin.sym} 0 260 3 0 {name=l6 sig_type=std_logic lab=R3_1}
C {sg13g2_pr/rppd.sym} 80 200 0 0 {name=R3_2
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 80 170 80 140 {lab=R3_1}
C {lab_pin.sym} 80 140 1 0 {name=l7 sig_type=std_logic lab=R3_1}
N 80 230 80 260 {lab=R3_2}
C {lab_pin.sym} 80 260 3 0 {name=l8 sig_type=std_logic lab=R3_2}
C {sg13g2_pr/rppd.sym} 160 200 0 0 {name=R3_3
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 160 170 160 140 {lab=R3_2}
C {lab_pin.sym} 160 140 1 0 {name=l9 sig_type=std_logic lab=R3_2}
N 160 230 160 260 {lab=R3_3}
C {lab_pin.sym} 160 260 3 0 {name=l10 sig_type=std_logic lab=R3_3}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=R3_4
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 240 170 240 140 {lab=R3_3}
C {lab_pin.sym} 240 140 1 0 {name=l11 sig_type=std_logic lab=R3_3}
N 240 230 240 260 {lab=B}
C {lab_pin.sym} 240 260 3 0 {name=l12 sig_type=std_logic lab=B}
T {R4, 54 units} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4_1
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 370 0 340 {lab=B}
C {lab_pin.sym} 0 340 1 0 {name=l13 sig_type=std_logic lab=B}
N 0 430 0 460 {lab=R4_1}
C {lab_pin.sym} 0 460 3 0 {name=l14 sig_type=std_logic lab=R4_1}
C {sg13g2_pr/rppd.sym} 80 400 0 0 {name=R4_2
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 80 370 80 340 {lab=R4_1}
C {lab_pin.sym} 80 340 1 0 {name=l15 sig_type=std_logic lab=R4_1}
N 80 430 80 460 {lab=R4_2}
C {lab_pin.sym} 80 460 3 0 {name=l16 sig_type=std_logic lab=R4_2}
C {sg13g2_pr/rppd.sym} 160 400 0 0 {name=R4_3
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 160 370 160 340 {lab=R4_2}
C {lab_pin.sym} 160 340 1 0 {name=l17 sig_type=std_logic lab=R4_2}
N 160 430 160 460 {lab=R4_3}
C {lab_pin.sym} 160 460 3 0 {name=l18 sig_type=std_logic lab=R4_3}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=R4_4
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 240 370 240 340 {lab=R4_3}
C {lab_pin.sym} 240 340 1 0 {name=l19 sig_type=std_logic lab=R4_3}
N 240 430 240 460 {lab=R4_4}
C {lab_pin.sym} 240 460 3 0 {name=l20 sig_type=std_logic lab=R4_4}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=R4_5
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 370 320 340 {lab=R4_4}
C {lab_pin.sym} 320 340 1 0 {name=l21 sig_type=std_logic lab=R4_4}
N 320 430 320 460 {lab=R4_5}
C {lab_pin.sym} 320 460 3 0 {name=l22 sig_type=std_logic lab=R4_5}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R4_6
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 370 400 340 {lab=R4_5}
C {lab_pin.sym} 400 340 1 0 {name=l23 sig_type=std_logic lab=R4_5}
N 400 430 400 460 {lab=R4_6}
C {lab_pin.sym} 400 460 3 0 {name=l24 sig_type=std_logic lab=R4_6}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R4_7
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 370 480 340 {lab=R4_6}
C {lab_pin.sym} 480 340 1 0 {name=l25 sig_type=std_logic lab=R4_6}
N 480 430 480 460 {lab=R4_7}
C {lab_pin.sym} 480 460 3 0 {name=l26 sig_type=std_logic lab=R4_7}
C {sg13g2_pr/rppd.sym} 560 400 0 0 {name=R4_8
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 560 370 560 340 {lab=R4_7}
C {lab_pin.sym} 560 340 1 0 {name=l27 sig_type=std_logic lab=R4_7}
N 560 430 560 460 {lab=R4_8}
C {lab_pin.sym} 560 460 3 0 {name=l28 sig_type=std_logic lab=R4_8}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=R4_9
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 370 640 340 {lab=R4_8}
C {lab_pin.sym} 640 340 1 0 {name=l29 sig_type=std_logic lab=R4_8}
N 640 430 640 460 {lab=R4_9}
C {lab_pin.sym} 640 460 3 0 {name=l30 sig_type=std_logic lab=R4_9}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=R4_10
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 720 370 720 340 {lab=R4_9}
C {lab_pin.sym} 720 340 1 0 {name=l31 sig_type=std_logic lab=R4_9}
N 720 430 720 460 {lab=R4_10}
C {lab_pin.sym} 720 460 3 0 {name=l32 sig_type=std_logic lab=R4_10}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R4_11
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 370 800 340 {lab=R4_10}
C {lab_pin.sym} 800 340 1 0 {name=l33 sig_type=std_logic lab=R4_10}
N 800 430 800 460 {lab=R4_11}
C {lab_pin.sym} 800 460 3 0 {name=l34 sig_type=std_logic lab=R4_11}
C {sg13g2_pr/rppd.sym} 880 400 0 0 {name=R4_12
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 880 370 880 340 {lab=R4_11}
C {lab_pin.sym} 880 340 1 0 {name=l35 sig_type=std_logic lab=R4_11}
N 880 430 880 460 {lab=R4_12}
C {lab_pin.sym} 880 460 3 0 {name=l36 sig_type=std_logic lab=R4_12}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=R4_13
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 960 370 960 340 {lab=R4_12}
C {lab_pin.sym} 960 340 1 0 {name=l37 sig_type=std_logic lab=R4_12}
N 960 430 960 460 {lab=R4_13}
C {lab_pin.sym} 960 460 3 0 {name=l38 sig_type=std_logic lab=R4_13}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R4_14
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1040 370 1040 340 {lab=R4_13}
C {lab_pin.sym} 1040 340 1 0 {name=l39 sig_type=std_logic lab=R4_13}
N 1040 430 1040 460 {lab=R4_14}
C {lab_pin.sym} 1040 460 3 0 {name=l40 sig_type=std_logic lab=R4_14}
C {sg13g2_pr/rppd.sym} 1120 400 0 0 {name=R4_15
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1120 370 1120 340 {lab=R4_14}
C {lab_pin.sym} 1120 340 1 0 {name=l41 sig_type=std_logic lab=R4_14}
N 1120 430 1120 460 {lab=R4_15}
C {lab_pin.sym} 1120 460 3 0 {name=l42 sig_type=std_logic lab=R4_15}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R4_16
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1200 370 1200 340 {lab=R4_15}
C {lab_pin.sym} 1200 340 1 0 {name=l43 sig_type=std_logic lab=R4_15}
N 1200 430 1200 460 {lab=R4_16}
C {lab_pin.sym} 1200 460 3 0 {name=l44 sig_type=std_logic lab=R4_16}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=R4_17
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1280 370 1280 340 {lab=R4_16}
C {lab_pin.sym} 1280 340 1 0 {name=l45 sig_type=std_logic lab=R4_16}
N 1280 430 1280 460 {lab=R4_17}
C {lab_pin.sym} 1280 460 3 0 {name=l46 sig_type=std_logic lab=R4_17}
C {sg13g2_pr/rppd.sym} 1360 400 0 0 {name=R4_18
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1360 370 1360 340 {lab=R4_17}
C {lab_pin.sym} 1360 340 1 0 {name=l47 sig_type=std_logic lab=R4_17}
N 1360 430 1360 460 {lab=R4_18}
C {lab_pin.sym} 1360 460 3 0 {name=l48 sig_type=std_logic lab=R4_18}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=R4_19
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1440 370 1440 340 {lab=R4_18}
C {lab_pin.sym} 1440 340 1 0 {name=l49 sig_type=std_logic lab=R4_18}
N 1440 430 1440 460 {lab=R4_19}
C {lab_pin.sym} 1440 460 3 0 {name=l50 sig_type=std_logic lab=R4_19}
C {sg13g2_pr/rppd.sym} 1520 400 0 0 {name=R4_20
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1520 370 1520 340 {lab=R4_19}
C {lab_pin.sym} 1520 340 1 0 {name=l51 sig_type=std_logic lab=R4_19}
N 1520 430 1520 460 {lab=R4_20}
C {lab_pin.sym} 1520 460 3 0 {name=l52 sig_type=std_logic lab=R4_20}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R4_21
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1600 370 1600 340 {lab=R4_20}
C {lab_pin.sym} 1600 340 1 0 {name=l53 sig_type=std_logic lab=R4_20}
N 1600 430 1600 460 {lab=R4_21}
C {lab_pin.sym} 1600 460 3 0 {name=l54 sig_type=std_logic lab=R4_21}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=R4_22
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1680 370 1680 340 {lab=R4_21}
C {lab_pin.sym} 1680 340 1 0 {name=l55 sig_type=std_logic lab=R4_21}
N 1680 430 1680 460 {lab=R4_22}
C {lab_pin.sym} 1680 460 3 0 {name=l56 sig_type=std_logic lab=R4_22}
C {sg13g2_pr/rppd.sym} 1760 400 0 0 {name=R4_23
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1760 370 1760 340 {lab=R4_22}
C {lab_pin.sym} 1760 340 1 0 {name=l57 sig_type=std_logic lab=R4_22}
N 1760 430 1760 460 {lab=R4_23}
C {lab_pin.sym} 1760 460 3 0 {name=l58 sig_type=std_logic lab=R4_23}
C {sg13g2_pr/rppd.sym} 1840 400 0 0 {name=R4_24
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1840 370 1840 340 {lab=R4_23}
C {lab_pin.sym} 1840 340 1 0 {name=l59 sig_type=std_logic lab=R4_23}
N 1840 430 1840 460 {lab=R4_24}
C {lab_pin.sym} 1840 460 3 0 {name=l60 sig_type=std_logic lab=R4_24}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=R4_25
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1920 370 1920 340 {lab=R4_24}
C {lab_pin.sym} 1920 340 1 0 {name=l61 sig_type=std_logic lab=R4_24}
N 1920 430 1920 460 {lab=R4_25}
C {lab_pin.sym} 1920 460 3 0 {name=l62 sig_type=std_logic lab=R4_25}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=R4_26
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2000 370 2000 340 {lab=R4_25}
C {lab_pin.sym} 2000 340 1 0 {name=l63 sig_type=std_logic lab=R4_25}
N 2000 430 2000 460 {lab=R4_26}
C {lab_pin.sym} 2000 460 3 0 {name=l64 sig_type=std_logic lab=R4_26}
C {sg13g2_pr/rppd.sym} 2080 400 0 0 {name=R4_27
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2080 370 2080 340 {lab=R4_26}
C {lab_pin.sym} 2080 340 1 0 {name=l65 sig_type=std_logic lab=R4_26}
N 2080 430 2080 460 {lab=R4_27}
C {lab_pin.sym} 2080 460 3 0 {name=l66 sig_type=std_logic lab=R4_27}
C {sg13g2_pr/rppd.sym} 2160 400 0 0 {name=R4_28
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2160 370 2160 340 {lab=R4_27}
C {lab_pin.sym} 2160 340 1 0 {name=l67 sig_type=std_logic lab=R4_27}
N 2160 430 2160 460 {lab=R4_28}
C {lab_pin.sym} 2160 460 3 0 {name=l68 sig_type=std_logic lab=R4_28}
C {sg13g2_pr/rppd.sym} 2240 400 0 0 {name=R4_29
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2240 370 2240 340 {lab=R4_28}
C {lab_pin.sym} 2240 340 1 0 {name=l69 sig_type=std_logic lab=R4_28}
N 2240 430 2240 460 {lab=R4_29}
C {lab_pin.sym} 2240 460 3 0 {name=l70 sig_type=std_logic lab=R4_29}
C {sg13g2_pr/rppd.sym} 2320 400 0 0 {name=R4_30
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2320 370 2320 340 {lab=R4_29}
C {lab_pin.sym} 2320 340 1 0 {name=l71 sig_type=std_logic lab=R4_29}
N 2320 430 2320 460 {lab=R4_30}
C {lab_pin.sym} 2320 460 3 0 {name=l72 sig_type=std_logic lab=R4_30}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R4_31
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2400 370 2400 340 {lab=R4_30}
C {lab_pin.sym} 2400 340 1 0 {name=l73 sig_type=std_logic lab=R4_30}
N 2400 430 2400 460 {lab=R4_31}
C {lab_pin.sym} 2400 460 3 0 {name=l74 sig_type=std_logic lab=R4_31}
C {sg13g2_pr/rppd.sym} 2480 400 0 0 {name=R4_32
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2480 370 2480 340 {lab=R4_31}
C {lab_pin.sym} 2480 340 1 0 {name=l75 sig_type=std_logic lab=R4_31}
N 2480 430 2480 460 {lab=R4_32}
C {lab_pin.sym} 2480 460 3 0 {name=l76 sig_type=std_logic lab=R4_32}
C {sg13g2_pr/rppd.sym} 2560 400 0 0 {name=R4_33
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2560 370 2560 340 {lab=R4_32}
C {lab_pin.sym} 2560 340 1 0 {name=l77 sig_type=std_logic lab=R4_32}
N 2560 430 2560 460 {lab=R4_33}
C {lab_pin.sym} 2560 460 3 0 {name=l78 sig_type=std_logic lab=R4_33}
C {sg13g2_pr/rppd.sym} 2640 400 0 0 {name=R4_34
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2640 370 2640 340 {lab=R4_33}
C {lab_pin.sym} 2640 340 1 0 {name=l79 sig_type=std_logic lab=R4_33}
N 2640 430 2640 460 {lab=R4_34}
C {lab_pin.sym} 2640 460 3 0 {name=l80 sig_type=std_logic lab=R4_34}
C {sg13g2_pr/rppd.sym} 2720 400 0 0 {name=R4_35
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2720 370 2720 340 {lab=R4_34}
C {lab_pin.sym} 2720 340 1 0 {name=l81 sig_type=std_logic lab=R4_34}
N 2720 430 2720 460 {lab=R4_35}
C {lab_pin.sym} 2720 460 3 0 {name=l82 sig_type=std_logic lab=R4_35}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=R4_36
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2800 370 2800 340 {lab=R4_35}
C {lab_pin.sym} 2800 340 1 0 {name=l83 sig_type=std_logic lab=R4_35}
N 2800 430 2800 460 {lab=R4_36}
C {lab_pin.sym} 2800 460 3 0 {name=l84 sig_type=std_logic lab=R4_36}
C {sg13g2_pr/rppd.sym} 2880 400 0 0 {name=R4_37
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2880 370 2880 340 {lab=R4_36}
C {lab_pin.sym} 2880 340 1 0 {name=l85 sig_type=std_logic lab=R4_36}
N 2880 430 2880 460 {lab=R4_37}
C {lab_pin.sym} 2880 460 3 0 {name=l86 sig_type=std_logic lab=R4_37}
C {sg13g2_pr/rppd.sym} 2960 400 0 0 {name=R4_38
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2960 370 2960 340 {lab=R4_37}
C {lab_pin.sym} 2960 340 1 0 {name=l87 sig_type=std_logic lab=R4_37}
N 2960 430 2960 460 {lab=R4_38}
C {lab_pin.sym} 2960 460 3 0 {name=l88 sig_type=std_logic lab=R4_38}
C {sg13g2_pr/rppd.sym} 3040 400 0 0 {name=R4_39
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3040 370 3040 340 {lab=R4_38}
C {lab_pin.sym} 3040 340 1 0 {name=l89 sig_type=std_logic lab=R4_38}
N 3040 430 3040 460 {lab=R4_39}
C {lab_pin.sym} 3040 460 3 0 {name=l90 sig_type=std_logic lab=R4_39}
C {sg13g2_pr/rppd.sym} 3120 400 0 0 {name=R4_40
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3120 370 3120 340 {lab=R4_39}
C {lab_pin.sym} 3120 340 1 0 {name=l91 sig_type=std_logic lab=R4_39}
N 3120 430 3120 460 {lab=R4_40}
C {lab_pin.sym} 3120 460 3 0 {name=l92 sig_type=std_logic lab=R4_40}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=R4_41
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3200 370 3200 340 {lab=R4_40}
C {lab_pin.sym} 3200 340 1 0 {name=l93 sig_type=std_logic lab=R4_40}
N 3200 430 3200 460 {lab=R4_41}
C {lab_pin.sym} 3200 460 3 0 {name=l94 sig_type=std_logic lab=R4_41}
C {sg13g2_pr/rppd.sym} 3280 400 0 0 {name=R4_42
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3280 370 3280 340 {lab=R4_41}
C {lab_pin.sym} 3280 340 1 0 {name=l95 sig_type=std_logic lab=R4_41}
N 3280 430 3280 460 {lab=R4_42}
C {lab_pin.sym} 3280 460 3 0 {name=l96 sig_type=std_logic lab=R4_42}
C {sg13g2_pr/rppd.sym} 3360 400 0 0 {name=R4_43
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3360 370 3360 340 {lab=R4_42}
C {lab_pin.sym} 3360 340 1 0 {name=l97 sig_type=std_logic lab=R4_42}
N 3360 430 3360 460 {lab=R4_43}
C {lab_pin.sym} 3360 460 3 0 {name=l98 sig_type=std_logic lab=R4_43}
C {sg13g2_pr/rppd.sym} 3440 400 0 0 {name=R4_44
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3440 370 3440 340 {lab=R4_43}
C {lab_pin.sym} 3440 340 1 0 {name=l99 sig_type=std_logic lab=R4_43}
N 3440 430 3440 460 {lab=R4_44}
C {lab_pin.sym} 3440 460 3 0 {name=l100 sig_type=std_logic lab=R4_44}
C {sg13g2_pr/rppd.sym} 3520 400 0 0 {name=R4_45
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3520 370 3520 340 {lab=R4_44}
C {lab_pin.sym} 3520 340 1 0 {name=l101 sig_type=std_logic lab=R4_44}
N 3520 430 3520 460 {lab=R4_45}
C {lab_pin.sym} 3520 460 3 0 {name=l102 sig_type=std_logic lab=R4_45}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=R4_46
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3600 370 3600 340 {lab=R4_45}
C {lab_pin.sym} 3600 340 1 0 {name=l103 sig_type=std_logic lab=R4_45}
N 3600 430 3600 460 {lab=R4_46}
C {lab_pin.sym} 3600 460 3 0 {name=l104 sig_type=std_logic lab=R4_46}
C {sg13g2_pr/rppd.sym} 3680 400 0 0 {name=R4_47
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3680 370 3680 340 {lab=R4_46}
C {lab_pin.sym} 3680 340 1 0 {name=l105 sig_type=std_logic lab=R4_46}
N 3680 430 3680 460 {lab=R4_47}
C {lab_pin.sym} 3680 460 3 0 {name=l106 sig_type=std_logic lab=R4_47}
C {sg13g2_pr/rppd.sym} 3760 400 0 0 {name=R4_48
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3760 370 3760 340 {lab=R4_47}
C {lab_pin.sym} 3760 340 1 0 {name=l107 sig_type=std_logic lab=R4_47}
N 3760 430 3760 460 {lab=R4_48}
C {lab_pin.sym} 3760 460 3 0 {name=l108 sig_type=std_logic lab=R4_48}
C {sg13g2_pr/rppd.sym} 3840 400 0 0 {name=R4_49
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3840 370 3840 340 {lab=R4_48}
C {lab_pin.sym} 3840 340 1 0 {name=l109 sig_type=std_logic lab=R4_48}
N 3840 430 3840 460 {lab=R4_49}
C {lab_pin.sym} 3840 460 3 0 {name=l110 sig_type=std_logic lab=R4_49}
C {sg13g2_pr/rppd.sym} 3920 400 0 0 {name=R4_50
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3920 370 3920 340 {lab=R4_49}
C {lab_pin.sym} 3920 340 1 0 {name=l111 sig_type=std_logic lab=R4_49}
N 3920 430 3920 460 {lab=R4_50}
C {lab_pin.sym} 3920 460 3 0 {name=l112 sig_type=std_logic lab=R4_50}
C {sg13g2_pr/rppd.sym} 4000 400 0 0 {name=R4_51
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4000 370 4000 340 {lab=R4_50}
C {lab_pin.sym} 4000 340 1 0 {name=l113 sig_type=std_logic lab=R4_50}
N 4000 430 4000 460 {lab=R4_51}
C {lab_pin.sym} 4000 460 3 0 {name=l114 sig_type=std_logic lab=R4_51}
C {sg13g2_pr/rppd.sym} 4080 400 0 0 {name=R4_52
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4080 370 4080 340 {lab=R4_51}
C {lab_pin.sym} 4080 340 1 0 {name=l115 sig_type=std_logic lab=R4_51}
N 4080 430 4080 460 {lab=R4_52}
C {lab_pin.sym} 4080 460 3 0 {name=l116 sig_type=std_logic lab=R4_52}
C {sg13g2_pr/rppd.sym} 4160 400 0 0 {name=R4_53
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4160 370 4160 340 {lab=R4_52}
C {lab_pin.sym} 4160 340 1 0 {name=l117 sig_type=std_logic lab=R4_52}
N 4160 430 4160 460 {lab=R4_53}
C {lab_pin.sym} 4160 460 3 0 {name=l118 sig_type=std_logic lab=R4_53}
C {sg13g2_pr/rppd.sym} 4240 400 0 0 {name=R4_54
w=3.0e-6
l=24.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4240 370 4240 340 {lab=R4_53}
C {lab_pin.sym} 4240 340 1 0 {name=l119 sig_type=std_logic lab=R4_53}
N 4240 430 4240 460 {lab=N}
C {lab_pin.sym} 4240 460 3 0 {name=l120 sig_type=std_logic lab=N}
