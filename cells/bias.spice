* bias: the chip's bias mirror (architecture, section 4). IBIAS is the pin into which the host
* pushes 100 nA from VDD; a diode-connected hv NMOS sinks it, and six hv NMOS outputs each sink
* a fixed 10 nA (1:10) from the blocks' bias inputs.
* hv NMOS throughout: some users sit in the V_DDA domain, so an output may stand at up to 3.6 V
* (compliance 0.2 V to 3.6 V), and hv devices leak only pA at 70 C.
* L = 10 um, W/L = 0.4 per unit: weak-to-moderate inversion at 10 nA (V_GS ~0.45 V at tt), so
* V_DS(sat) ~ 0.1 V, and the long channel keeps DIBL small from 0.2 V to 3.6 V.
* No supply current of its own: its 60 nA of outputs are drawn from the users.
* Ports: IBIAS  bias pin, 100 nA in (sits at V_GS ~0.45 V)
*        IB1 .. IB6  outputs, each sinks 10 nA (0.2 V .. 3.6 V)
*        VDD    control supply (unused here: no device needs it; kept for the block's pin set)
*        VSS    ground
.subckt bias IBIAS IB1 IB2 IB3 IB4 IB5 IB6 VDD VSS
* diode: ten units (4 fingers of 10 um, W = 40 um, L = 10 um) carry 100 nA
XD IBIAS IBIAS VSS VSS sg13_hv_nmos w=40u l=10u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
* outputs: one unit each (W = 4 um, L = 10 um, 40 um^2: sigma(V_T) 1.1 mV, ~3 % of 10 nA),
* separate instances so each output has its own mismatch draw
XO1 IB1 IBIAS VSS VSS sg13_hv_nmos w=4u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XO2 IB2 IBIAS VSS VSS sg13_hv_nmos w=4u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XO3 IB3 IBIAS VSS VSS sg13_hv_nmos w=4u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XO4 IB4 IBIAS VSS VSS sg13_hv_nmos w=4u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XO5 IB5 IBIAS VSS VSS sg13_hv_nmos w=4u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XO6 IB6 IBIAS VSS VSS sg13_hv_nmos w=4u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* wire load estimate: IBIAS gate line to the six outputs across the chip, ~1 mm of Metal2
CW IBIAS VSS 100f
.ends bias
