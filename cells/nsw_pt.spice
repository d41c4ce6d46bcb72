* nsw_pt: ground switch of a transducer terminal (NSW_SP: PT_N to 0, NSW_SN: PT_P to 0).
* It carries only the transducer current (13 uA) and, in an over-voltage crowbar, C_P's
* discharge; during energize and flip the loop current bypasses it.
* Ports: D  transducer terminal
*        G  gate, V_DDA-domain logic, high = closed
*        VSS ground (source and substrate)
.subckt nsw_pt D G VSS
* R_on budget 50 ohm: 1.67 kohm.um at V_gs 2.5 V, 60 um gives 28 ohm at tt with room for
* ss_hot; 4 fingers of 15 um
XM D G VSS VSS sg13_hv_nmos w=60u l=0.45u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
.ends nsw_pt
