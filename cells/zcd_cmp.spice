* zcd_cmp: one side of the gated zero-crossing detector (architecture, section 4, zcd).
* LX reaches the comparator through an HV NMOS pass gated by ZEN (VDD level): LX swings
* -0.8 to 3.6 V, the pass hands on at most VDD - V_T; a matched dummy pass feeds the
* reference input from ground. Two-stage comparator, LV devices, 1 uA + 1 uA only while
* ZEN is high (switches at the current sources' drains, so the shared bias node is not
* kicked when they close), none when low (outputs forced: ZC = 0).
* Systematic offset nulled: stage 2 NMOS twice the load diode at equal current density.
* Ports: LX   inductor node;  ZEN VDD logic, high = enabled (B switch on this side closed)
*        ZC   VDD logic out: ZEN and (LX > 0)
*        VDD, VSS supply and ground;  VBP PMOS bias (VDD - V_SG of the 1/1 um, 10 nA diode)
.subckt zcd_cmp LX ZEN ZC VDD VSS VBP
* enable complement
XIEP ZENB ZEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIEN ZENB ZEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* pass devices 2/0.45 um HV: ~20 kohm at V_GS = 1.2 V, with ~10 fF behind: 0.2 ns
XPA LX ZEN A VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPB VSS ZEN B VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* shunts hold both inputs at ground while disabled (a pass with its gate low still turns
* on weakly when LX falls to -0.8 V); 1/0.45 um HV
XSA A ZENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSB B ZENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* tail: 100 x the 1/1 um reference = 1 uA. The enable switch sits at its drain, not its
* source: a source switch swung the source under the 870 fF of gate-source capacitance and
* kicked the shared bias node VBP ~25 mV (half the current) for several us (bench zcd)
XMT ST VBP VDD VDD sg13_lv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=206u pd=206u
XSWT TL ZENB ST VDD sg13_lv_pmos w=20u l=0.13u as=6p ad=6p ps=40.6u pd=40.6u
* input pair 8/0.5 um (weak inversion at 0.5 uA: gm ~ 14 uS each)
XM1 D1 A TL VDD sg13_lv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XM2 O1 B TL VDD sg13_lv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* NMOS mirror load 2/0.5 um
XM3 D1 D1 VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM4 O1 D1 VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* stage 2: NMOS 4/0.5 um (twice the load at twice its current) against a 1 uA source
XM6 S2 VBP VDD VDD sg13_lv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=206u pd=206u
XSW2 O2 ZENB S2 VDD sg13_lv_pmos w=20u l=0.13u as=6p ad=6p ps=40.6u pd=40.6u
XM5 O2 O1 VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* forced state while disabled: O1 low (stage 2 off), O2 high (ZC low)
XF1 O1 ZENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XF2 O2 ZEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* output: three inverters (ZC = not O2), the last drives the sequencer's gate
XI1P R1 O2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI1N R1 O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI2P R2 R1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI2N R2 R1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI3P ZC R2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI3N ZC R2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends zcd_cmp
