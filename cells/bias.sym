v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
B 5 137.5 -82.5 142.5 -77.5 {name=IBIAS dir=inout sim_pinnumber=1}
L 4 120 -80 140 -80 {}
T {IBIAS} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=IB1 dir=inout sim_pinnumber=2}
L 4 120 -60 140 -60 {}
T {IB1} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=IB2 dir=inout sim_pinnumber=3}
L 4 120 -40 140 -40 {}
T {IB2} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=IB3 dir=inout sim_pinnumber=4}
L 4 120 -20 140 -20 {}
T {IB3} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=IB4 dir=inout sim_pinnumber=5}
L 4 120 0 140 0 {}
T {IB4} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=IB5 dir=inout sim_pinnumber=6}
L 4 120 20 140 20 {}
T {IB5} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=IB6 dir=inout sim_pinnumber=7}
L 4 120 40 140 40 {}
T {IB6} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VDD dir=inout sim_pinnumber=8}
L 4 120 60 140 60 {}
T {VDD} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout sim_pinnumber=9}
L 4 120 80 140 80 {}
T {VSS} 115 74 0 1 0.2 0.2 {}
T {@symname} -120 -130 0 0 0.3 0.3 {}
T {@name} -120 105 0 0 0.25 0.25 {}
