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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=P dir=inout sim_pinnumber=1}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout sim_pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=inout sim_pinnumber=3}
B 5 -82.5 57.5 -77.5 62.5 {name=N dir=inout sim_pinnumber=4}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=5}
T {P} -55 -64 0 0 0.2 0.2 {}
T {A} -55 -24 0 0 0.2 0.2 {}
T {B} -55 16 0 0 0.2 0.2 {}
T {N} -55 56 0 0 0.2 0.2 {}
T {VSS} -12 58 0 0 0.2 0.2 {}
T {@symname} -55 -100 0 0 0.25 0.25 {}
T {@name} 60 -98 0 1 0.25 0.25 {}
