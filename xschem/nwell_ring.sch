v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {the ring ties the NWell that it encloses to VDD} 0 -150 0 0 0.3 0.3 {}
N 100 -80 100 -60 {lab=VDD}
N 100 0 100 20 {lab=VDD}
C {iopin.sym} 0 -80 0 1 {name=p1 lab=VDD}
N 0 -80 100 -80 {lab=VDD}
C {sg13g2_pr/ntap1.sym} 100 -30 0 0 {name=R1
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 100 20 0 0 {name=l1 sig_type=std_logic lab=VDD}
