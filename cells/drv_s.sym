v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 120 40 -120 40 {}
L 4 -120 40 -120 -40 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SB dir=in sim_pinnumber=1}
L 4 -140 -20 -120 -20 {}
T {SB} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=OK dir=in sim_pinnumber=2}
L 4 -140 0 -120 0 {}
T {OK} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=G dir=out sim_pinnumber=3}
L 4 120 -20 140 -20 {}
T {G} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDDA dir=inout sim_pinnumber=4}
L 4 120 0 140 0 {}
T {VDDA} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout sim_pinnumber=5}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
T {@symname} -120 -70 0 0 0.3 0.3 {}
T {@name} -120 45 0 0 0.25 0.25 {}
