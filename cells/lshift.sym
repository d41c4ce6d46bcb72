v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=IN dir=in sim_pinnumber=1}
L 4 -140 -40 -120 -40 {}
T {IN} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=FX dir=in sim_pinnumber=2}
L 4 -140 -20 -120 -20 {}
T {FX} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=FXB dir=in sim_pinnumber=3}
L 4 -140 0 -120 0 {}
T {FXB} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=Y dir=out sim_pinnumber=4}
L 4 120 -40 140 -40 {}
T {Y} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=YB dir=out sim_pinnumber=5}
L 4 120 -20 140 -20 {}
T {YB} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDDA dir=inout sim_pinnumber=6}
L 4 120 0 140 0 {}
T {VDDA} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDD dir=inout sim_pinnumber=7}
L 4 120 20 140 20 {}
T {VDD} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout sim_pinnumber=8}
L 4 120 40 140 40 {}
T {VSS} 115 34 0 1 0.2 0.2 {}
T {@symname} -120 -90 0 0 0.3 0.3 {}
T {@name} -120 65 0 0 0.25 0.25 {}
