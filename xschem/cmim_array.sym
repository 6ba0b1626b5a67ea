v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -60 -60 -60 {}
L 4 60 -60 80 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 -80 60 -60 60 {}
L 4 60 60 80 60 {}
L 4 0 100 0 120 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=TREF dir=inout sim_pinnumber=1}
B 5 77.5 -62.5 82.5 -57.5 {name=BREF dir=inout sim_pinnumber=2}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TVBE dir=inout sim_pinnumber=3}
B 5 77.5 -22.5 82.5 -17.5 {name=BVBE dir=inout sim_pinnumber=4}
B 5 -82.5 17.5 -77.5 22.5 {name=TDVBE dir=inout sim_pinnumber=5}
B 5 77.5 17.5 82.5 22.5 {name=BDVBE dir=inout sim_pinnumber=6}
B 5 -82.5 57.5 -77.5 62.5 {name=TINT dir=inout sim_pinnumber=7}
B 5 77.5 57.5 82.5 62.5 {name=BINT dir=inout sim_pinnumber=8}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=9}
T {TREF} -55 -64 0 0 0.2 0.2 {}
T {BREF} 55 -64 0 1 0.2 0.2 {}
T {TVBE} -55 -24 0 0 0.2 0.2 {}
T {BVBE} 55 -24 0 1 0.2 0.2 {}
T {TDVBE} -55 16 0 0 0.2 0.2 {}
T {BDVBE} 55 16 0 1 0.2 0.2 {}
T {TINT} -55 56 0 0 0.2 0.2 {}
T {BINT} 55 56 0 1 0.2 0.2 {}
T {VSS} -12 78 0 0 0.2 0.2 {}
T {@symname} -55 -96 0 0 0.25 0.25 {}
T {@name} 60 -118 0 1 0.25 0.25 {}
