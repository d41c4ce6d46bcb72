* tg: flip/energize switch between a transducer terminal and an inductor node.
* Series rppd sets most of the flip loop resistance on purpose (architecture, section 1):
* its +170 ppm/K and +-10 % are known, the switch's share is kept small.
* Ports: PT  transducer terminal (0 to 3.3 V)
*        LX  inductor node
*        G   NMOS gate, V_DDA-domain logic, high = closed
*        GB  PMOS gate, complement of G
*        VDDA well of the PMOS (max of PT_P, PT_N, VS)
*        VSS ground (substrate, rppd body)
.subckt tg PT LX G GB VDDA VSS
* rppd 260 ohm/sq: 200 um wide x 3.6 um long = 4.7 ohm + 0.35 ohm heads (trimmed on the flip:
* 0.708 at ss_hot and 0.779 at ff_cold with 3.5 um; the window is 0.70 to 0.775); 200 um keeps
* 24 mA peak at 0.12 mA/um of width
XR PT M VSS rppd w=200u l=3.6u
* NMOS carries the mid-swing (1.35 V, V_gs 1.35 V with body effect): 5.98 kohm.um at tt,
* 5000 um gives 1.2 ohm alone, so the switch's corner spread stays inside the loop window
* (16.0 to 21.8 ohm) beside rppd's +-10 % and the inductor's tempco; 20 um fingers
XMN M G LX VSS sg13_hv_nmos w=5000u l=0.45u ng=250 as=956p ad=950p ps=5136u pd=5095u
* PMOS carries the top third of the swing (2.4 V: 7.4 kohm.um at tt), where the NMOS has
* no overdrive left; 3000 um keeps the sin^2-weighted loop resistance of the flip near the
* mid-swing figure; 20 um fingers
XMP M GB LX VDDA sg13_hv_pmos w=3000u l=0.45u ng=150 as=576p ad=570p ps=3098u pd=3057u
.ends tg
