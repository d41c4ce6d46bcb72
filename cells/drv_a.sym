v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname NNO=@NNO NPO=@NPO NPB=@NPB NNB=@NNB NPD=@NPD"
template="name=x1 NNO=1 NPO=1 NPB=1 NNB=1 NPD=1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 120 -70 120 70 {}
L 4 120 70 -120 70 {}
L 4 -120 70 -120 -70 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=IN dir=in sim_pinnumber=1}
L 4 -140 -50 -120 -50 {}
T {IN} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=OK dir=in sim_pinnumber=2}
L 4 -140 -30 -120 -30 {}
T {OK} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=NOFFP dir=in sim_pinnumber=3}
L 4 -140 -10 -120 -10 {}
T {NOFFP} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=NOFFN dir=in sim_pinnumber=4}
L 4 -140 10 -120 10 {}
T {NOFFN} -115 4 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=G dir=out sim_pinnumber=5}
L 4 120 -50 140 -50 {}
T {G} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=GB dir=out sim_pinnumber=6}
L 4 120 -30 140 -30 {}
T {GB} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=AOFF dir=out sim_pinnumber=7}
L 4 120 -10 140 -10 {}
T {AOFF} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=AOFFD dir=inout sim_pinnumber=8}
L 4 120 10 140 10 {}
T {AOFFD} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=VDDA dir=inout sim_pinnumber=9}
L 4 120 30 140 30 {}
T {VDDA} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=VSS dir=inout sim_pinnumber=10}
L 4 120 50 140 50 {}
T {VSS} 115 44 0 1 0.2 0.2 {}
T {@symname} -120 -100 0 0 0.3 0.3 {}
T {@name} -120 75 0 0 0.25 0.25 {}
T {NNO=@NNO NPO=@NPO NPB=@NPB NNB=@NNB NPD=@NPD} -120 95 0 0 0.2 0.2 {layer=13}
