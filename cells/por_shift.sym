v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 120 -50 120 50 {}
L 4 120 50 -120 50 {}
L 4 -120 50 -120 -50 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=OK dir=in sim_pinnumber=1}
L 4 -140 -30 -120 -30 {}
T {OK} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=OKB dir=in sim_pinnumber=2}
L 4 -140 -10 -120 -10 {}
T {OKB} -115 -16 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=POR_N dir=out sim_pinnumber=3}
L 4 120 -30 140 -30 {}
T {POR_N} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=VDD dir=inout sim_pinnumber=4}
L 4 120 -10 140 -10 {}
T {VDD} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VSS dir=inout sim_pinnumber=5}
L 4 120 10 140 10 {}
T {VSS} 115 4 0 1 0.2 0.2 {}
T {@symname} -120 -80 0 0 0.3 0.3 {}
T {@name} -120 55 0 0 0.25 0.25 {}
