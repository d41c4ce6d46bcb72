* psw: output switch from an inductor node to the storage node, bulk-regulated PMOS.
* The well NW follows max(LX, VS), so neither diffusion forward-biases when LX rises above
* VS in the break-before-make gap or falls below it after the transfer.
* Ports: LX  inductor node (drain)
*        VS  storage node (source)
*        G   gate, V_DDA-domain logic, LOW = closed (complement output of the driver)
.subckt psw LX VS G
* R_on budget 3 ohm at V_sg 2.5 V: 6.57 kohm.um at tt, 2600 um gives 2.5 ohm; 20 um fingers
XM LX G VS NW sg13_hv_pmos w=2600u l=0.45u ng=130 as=500p ad=494p ps=2690u pd=2649u
* well regulator: MRL ties NW to LX when LX > VS, MRS ties NW to VS when VS > LX; 20 um each
* charges the well (about 2 pF with the main device's junctions) in a few ns
XMRL NW VS LX NW sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMRS NW LX VS NW sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends psw
