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
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 0 -30 0 -50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} 4 -48 0 0 0.2 0.2 {}
T {@symname} -35 -20 0 0 0.25 0.25 {}
T {@name} 40 32 0 1 0.25 0.25 {}
