* tracker_vsh: level shift of V_H for the peak detector (architecture, section 4, PKDET).
* V_H reaches V_DDA, above the tracker's input range (VSUP - 0.75 V): an HV NMOS source
* follower moves it down by one V_GS with body effect (~1.0 V at 2 V source, 1.3 nA).
* Its gain (~0.8, body effect) scales the trip referred to V_H by 1/0.8.
* Ports: VH   input (0 to 3.3 V)
*        VHS  shifted output (V_H - ~1.0 V) to the tracker input
*        VSUP V_DDA;  VSS ground
*        VBP  PMOS bias from the tracker (its 10 nA diode)
.subckt tracker_vsh VH VHS VSUP VSS VBP
* follower 2/1 um: drain at V_DDA, V_DS >= 0.7 V even at V_H = V_DDA
XMF VSUP VH VHS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* bias branch: ~2.5 nA PMOS copy (0.3/4 um against the 2/4 um, 10 nA reference; narrow
* devices copy ~20 % high) into an NMOS diode
XMPB BN VBP VSUP VSUP sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMNB BN BN VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* follower sink: half the diode, ~1.3 nA: slews its node (~100 fF, the tracker's input
* pair) at 13 V/ms, 20 times the fastest fall of V_H (0.57 V/ms)
XMNS VHS BN VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends tracker_vsh
