* pncmp: polarity comparator PN = (PT_P > PT_N) with inputs up to 3.3 V on a 1.2 V supply
* (architecture, sections 4 and 5, step 4).
* Winner-take-all from the inputs themselves: two HV NMOS followers share a tail node that
* the bias block sinks (10 nA at IB, its compliance 0.2 to 3.6 V); the follower on the
* higher terminal takes the current (being 0.3 V higher gives e^(0.3 / n U_T) ~ 5000 : 1).
* Each follower's current comes from its own terminal through a PMOS diode (well tied to
* that terminal), whose copy is folded to ground and compared in the VDD domain.
* Valid while max(PT_P, PT_N) >= ~0.9 V (tail within the bias block's compliance); after a
* flip PT_P + PT_N = V_m, so the common mode is 1.2 V or more. With both terminals grounded
* Q floats: PN is undefined then (the sequencer reads PN only after a flip).
* Current: 10 nA tail and up to 10 nA of copy from the higher terminal, up to 10 nA from VDD.
* Ports: PT_P, PT_N transducer terminals (0 to 3.3 V)
*        PN   VDD logic out, high while PT_P > PT_N
*        VDD, VSS supply and ground
*        IB   tail node: the bias block sinks 10 nA from it
.subckt pncmp PT_P PT_N PN VDD VSS IB
* followers 2/1 um
XMNP XP PT_P IB VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMNN XN PT_N IB VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* PMOS diodes and their copies, 1/2 um, wells on their own terminal
XMPP XP XP PT_P PT_P sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPP2 YP XP PT_P PT_P sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPN XN XN PT_N PT_N sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPN2 YN XN PT_N PT_N sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* folded to ground: NMOS diodes 1/2 um and mirrors
XMYP YP YP VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMYN YN YN VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMQP Q YP VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMWN W YN VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* I_N brought up to VDD (PMOS diode and copy, 1/2 um) and compared with I_P on Q:
* Q low when I_P > I_N
XMPW W W VDD VDD sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPQ Q W VDD VDD sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* output: three inverters, the first long (little crowbar while Q moves at nA)
XI1P R1 Q VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI1N R1 Q VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI2P R2 R1 VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XI2N R2 R1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XI3P PN R2 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI3N PN R2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends pncmp
