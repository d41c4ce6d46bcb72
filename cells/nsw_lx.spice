* nsw_lx: ground switch of an inductor node (NSW_BP: LX_P to 0, NSW_BN: LX_N to 0).
* Ports: D  inductor node
*        G  gate, V_DDA-domain logic, high = closed
*        VSS ground (source and substrate)
.subckt nsw_lx D G VSS
* R_on budget 2.5 ohm at V_gs = V_DDA = 2.5 V: 1.67 kohm.um at tt, 800 um gives 2.1 ohm,
* margin for ss_hot; 40 fingers of 20 um
XM D G VSS VSS sg13_hv_nmos w=800u l=0.45u ng=40 as=158p ad=152p ps=855.8u pd=815.2u
.ends nsw_lx
