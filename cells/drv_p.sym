v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname NPB=@NPB NNB=@NNB NPD=@NPD"
template="name=x1 NPB=1 NNB=1 NPD=1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 120 -50 120 50 {}
L 4 120 50 -120 50 {}
L 4 -120 50 -120 -50 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=BO dir=in sim_pinnumber=1}
L 4 -140 -30 -120 -30 {}
T {BO} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=OK dir=in sim_pinnumber=2}
L 4 -140 -10 -120 -10 {}
T {OK} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=AOFFD dir=in sim_pinnumber=3}
L 4 -140 10 -120 10 {}
T {AOFFD} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=NOFF dir=in sim_pinnumber=4}
L 4 -140 30 -120 30 {}
T {NOFF} -115 24 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=GB dir=out sim_pinnumber=5}
L 4 120 -30 140 -30 {}
T {GB} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=POFF dir=out sim_pinnumber=6}
L 4 120 -10 140 -10 {}
T {POFF} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VDDA dir=inout sim_pinnumber=7}
L 4 120 10 140 10 {}
T {VDDA} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=VSS dir=inout sim_pinnumber=8}
L 4 120 30 140 30 {}
T {VSS} 115 24 0 1 0.2 0.2 {}
T {@symname} -120 -80 0 0 0.3 0.3 {}
T {@name} -120 55 0 0 0.25 0.25 {}
T {NPB=@NPB NNB=@NNB NPD=@NPD} -120 75 0 0 0.2 0.2 {layer=13}
