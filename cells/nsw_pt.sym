v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -30 120 -30 {}
L 4 120 -30 120 30 {}
L 4 120 30 -120 30 {}
L 4 -120 30 -120 -30 {}
B 5 137.5 -12.5 142.5 -7.5 {name=D dir=inout sim_pinnumber=1}
L 4 120 -10 140 -10 {}
T {D} 115 -16 0 1 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=G dir=in sim_pinnumber=2}
L 4 -140 -10 -120 -10 {}
T {G} -115 -16 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VSS dir=inout sim_pinnumber=3}
L 4 120 10 140 10 {}
T {VSS} 115 4 0 1 0.2 0.2 {}
T {@symname} -120 -60 0 0 0.3 0.3 {}
T {@name} -120 35 0 0 0.25 0.25 {}
