v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 120 -70 120 70 {}
L 4 120 70 -120 70 {}
L 4 -120 70 -120 -70 {}
B 5 137.5 -52.5 142.5 -47.5 {name=PT_P dir=inout sim_pinnumber=1}
L 4 120 -50 140 -50 {}
T {PT_P} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=PT_N dir=inout sim_pinnumber=2}
L 4 120 -30 140 -30 {}
T {PT_N} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=PN dir=out sim_pinnumber=3}
L 4 120 -10 140 -10 {}
T {PN} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VDD dir=inout sim_pinnumber=4}
L 4 120 10 140 10 {}
T {VDD} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=VSS dir=inout sim_pinnumber=5}
L 4 120 30 140 30 {}
T {VSS} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=IB dir=inout sim_pinnumber=6}
L 4 120 50 140 50 {}
T {IB} 115 44 0 1 0.2 0.2 {}
T {@symname} -120 -100 0 0 0.3 0.3 {}
T {@name} -120 75 0 0 0.25 0.25 {}
