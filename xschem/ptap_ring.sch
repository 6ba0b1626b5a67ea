v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {the ring ties VSS to the substrate under the cells it encloses} 0 -150 0 0 0.3 0.3 {}
N 100 -80 100 -60 {lab=VSS}
N 100 0 100 20 {lab=VSS}
C {iopin.sym} 0 -80 0 1 {name=p1 lab=VSS}
N 0 -80 100 -80 {lab=VSS}
C {sg13g2_pr/ptap1.sym} 100 -30 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 100 20 0 0 {name=l1 sig_type=std_logic lab=VSS}
