* hcmp: hysteresis comparator that squares the tracker's decision node to VDD logic.
* The decision node rests near VSUP and falls when the tracker decides, so the input device
* is a PMOS from VSUP: it trips ~0.5 V below VSUP, a short swing for the few pA the
* tracker has at the turn. Input stage (VSUP domain): PMOS input current-limited to 5 nA into
* an NMOS diode; a mirror of it fights a 2.5 nA source (node A), a switched extra mirror
* gives hysteresis; a current-starved inverter makes B = not A. Then a cross-coupled level
* shifter to VDD (no static current) and gates that force both outputs low while EN is low.
* Static current ~3 nA (input high) to ~9 nA (input low) from VSUP; none from VDD.
* Ports: IN   decision node (tracker's ZD), rests near VSUP
*        EN   VDD logic, high = outputs active; low forces OUT = OUTB = 0
*        OUT  VDD logic, EN and (IN high)
*        OUTB VDD logic, EN and (IN low)
*        VSUP supply of the input stage; VDD logic supply; VSS ground
*        VBP  PMOS bias from the tracker (VSUP - V_SG of its 2/4 um, 10 nA diode)
.subckt hcmp IN EN OUT OUTB VSUP VDD VSS VBP
* stage 1: limiter (1/4 um: 5 nA) in series with the input PMOS 1/0.45 um (2.5 fF of gate
* on the decision node; passes 2.5 nA at V_SG ~0.5 V)
XMPL S1 VBP VSUP VSUP sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPI X IN S1 VSUP sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNX X X VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* stage 2: copy of X against a 2.5 nA source (0.5/4 um); A low once the input passes 2.5 nA
XMP2 A VBP VSUP VSUP sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMN2 A X VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* hysteresis: a second copy switched in while B is high (A low): A then rises only when the
* input passes less than 1.25 nA, ~25 mV higher on IN
XMN2H A X H VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2S H B VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* stage 3: B = not A, 2.5 nA source, HV NMOS 1/1 um
XMP3 B VBP VSUP VSUP sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMN3 B A VSS VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* level shifter VSUP -> VDD: HV NMOS 2/0.45 um gated by A, B; LV PMOS 0.3/4 um cross-coupled
* (weak, so the slow 5 nA edges of A and B still flip it). Q = IN high = A high.
XML1 QB A VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XML2 Q B VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XML3 QB Q VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XML4 Q QB VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* output gates (VDD, HV devices for low leakage): ENB = not EN;
* OUT = NOR(QB, ENB) = Q and EN;  OUTB = NOR(Q, ENB) = QB and EN
XIEP ENB EN VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XIEN ENB EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XOA1 NA ENB VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XOA2 OUT QB NA VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XOA3 OUT QB VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XOA4 OUT ENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XOB1 NB ENB VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XOB2 OUTB Q NB VDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XOB3 OUTB Q VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XOB4 OUTB ENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends hcmp
