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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 -20 60 -20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=DREF dir=inout sim_pinnumber=1}
B 5 77.5 -42.5 82.5 -37.5 {name=DOUT dir=inout sim_pinnumber=2}
B 5 -82.5 -22.5 -77.5 -17.5 {name=G dir=inout sim_pinnumber=3}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
T {DREF} -55 -44 0 0 0.2 0.2 {}
T {G} -55 -24 0 0 0.2 0.2 {}
T {DOUT} 55 -44 0 1 0.2 0.2 {}
T {VSS} -24 38 0 0 0.2 0.2 {}
T {@symname} -55 30 0 0 0.25 0.25 {}
T {@name} 60 -78 0 1 0.25 0.25 {}
