v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname NNO=@NNO NPO=@NPO"
template="name=x1 NNO=1 NPO=1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=BO dir=in sim_pinnumber=1}
L 4 -140 -60 -120 -60 {}
T {BO} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=BX dir=in sim_pinnumber=2}
L 4 -140 -40 -120 -40 {}
T {BX} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=A dir=in sim_pinnumber=3}
L 4 -140 -20 -120 -20 {}
T {A} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=OK dir=in sim_pinnumber=4}
L 4 -140 0 -120 0 {}
T {OK} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=AOFF dir=in sim_pinnumber=5}
L 4 -140 20 -120 20 {}
T {AOFF} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=AOFFD dir=in sim_pinnumber=6}
L 4 -140 40 -120 40 {}
T {AOFFD} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=POFF dir=in sim_pinnumber=7}
L 4 -140 60 -120 60 {}
T {POFF} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=G dir=out sim_pinnumber=8}
L 4 120 -60 140 -60 {}
T {G} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=NOFF dir=out sim_pinnumber=9}
L 4 120 -40 140 -40 {}
T {NOFF} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=VDDA dir=inout sim_pinnumber=10}
L 4 120 -20 140 -20 {}
T {VDDA} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VSS dir=inout sim_pinnumber=11}
L 4 120 0 140 0 {}
T {VSS} 115 -6 0 1 0.2 0.2 {}
T {@symname} -120 -110 0 0 0.3 0.3 {}
T {@name} -120 85 0 0 0.25 0.25 {}
T {NNO=@NNO NPO=@NPO} -120 105 0 0 0.2 0.2 {layer=13}
