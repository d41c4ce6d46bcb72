v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psw: output switch from an inductor node to the storage node, bulk-regulated PMOS.
The well NW follows max(LX, VS), so neither diffusion forward-biases when LX rises above
VS in the break-before-make gap or falls below it after the transfer.
Ports: LX  inductor node (drain)
       VS  storage node (source)
       G   gate, V_DDA-domain logic, LOW = closed (complement output of the driver)} 0 -160 0 0 0.35 0.35 {}
C {iopin.sym} 0 40 0 0 {name=p_LX lab=LX}
C {iopin.sym} 0 80 0 0 {name=p_VS lab=VS}
C {ipin.sym} 0 120 0 0 {name=p_G lab=G}
T {R_on budget 3 ohm at V_sg 2.5 V: 6.57 kohm.um at tt, 2600 um gives 2.5 ohm; 20 um fingers} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 165 0 0 {name=M
model=sg13_hv_pmos
spiceprefix=X
w=2600u
l=0.45u
ng=130
m=1
as=500p
ad=494p
ps=2690u
pd=2649u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 135 600 95 {lab=VS}
C {lab_pin.sym} 600 95 0 1 {name=l1 lab=VS}
N 600 195 600 235 {lab=LX}
C {lab_pin.sym} 600 235 0 1 {name=l2 lab=LX}
N 560 165 520 165 {lab=G}
C {lab_pin.sym} 520 165 0 0 {name=l3 lab=G}
N 600 165 700 165 {lab=NW}
C {lab_pin.sym} 700 165 0 1 {name=l4 lab=NW}
T {well regulator: MRL ties NW to LX when LX > VS, MRS ties NW to VS when VS > LX; 20 um each
charges the well (about 2 pF with the main device's junctions) in a few ns} 500 355 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 495 0 0 {name=MRL
model=sg13_hv_pmos
spiceprefix=X
w=20u
l=0.45u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 600 465 600 425 {lab=LX}
C {lab_pin.sym} 600 425 0 1 {name=l5 lab=LX}
N 600 525 600 565 {lab=NW}
C {lab_pin.sym} 600 565 0 1 {name=l6 lab=NW}
N 560 495 520 495 {lab=VS}
C {lab_pin.sym} 520 495 0 0 {name=l7 lab=VS}
N 600 495 700 495 {lab=NW}
C {lab_pin.sym} 700 495 0 1 {name=l8 lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 495 0 0 {name=MRS
model=sg13_hv_pmos
spiceprefix=X
w=20u
l=0.45u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 465 920 425 {lab=VS}
C {lab_pin.sym} 920 425 0 1 {name=l9 lab=VS}
N 920 525 920 565 {lab=NW}
C {lab_pin.sym} 920 565 0 1 {name=l10 lab=NW}
N 880 495 840 495 {lab=LX}
C {lab_pin.sym} 840 495 0 0 {name=l11 lab=LX}
N 920 495 1020 495 {lab=NW}
C {lab_pin.sym} 1020 495 0 1 {name=l12 lab=NW}
