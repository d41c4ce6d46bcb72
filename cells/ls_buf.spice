* ls_buf: level shifter VDD -> V_DDA and gate driver of one power switch, true and complement.
* Break-before-make is set here: the off edge runs straight through (X falls fast, the NAND
* output rises at once), the on edge waits for a delayed copy (ON_D), so a switch turning off
* and another turning on from the same clock edge are apart by the delay chain's ~3 ns.
* The final stages are skewed the same way: strong off device, weak on device, which also
* spreads the on-edge gate charge over ~15 ns and limits the droop of V_DDA.
* No static current: every stage is complementary, the level shifter is cross-coupled.
* Ports: IN   VDD-domain logic, high = switch closed
*        OUT  true output (NMOS gates), V_DDA when IN is high
*        OUTB complement output (PMOS gates), 0 when IN is high
*        X    early true level in the V_DDA domain (the shifter's node: falls first on the
*             off edge, rises ahead of the on-edge delay; a few tens of fF of load allowed);
*             the A driver's tells the supply selector a flip switch is coming
*        VDDA driver supply (1.5 to 3.6 V); VDD control supply; VSS ground
* Parameters: final-stage widths in units of 10 um, sized from the load
*        NNO: OUT pull-down (off, fast), 10 um for each 1.3 pF of NMOS gate load
*        NPO: OUT pull-up (on, slow), 10 um for each 5 pF
*        NPB: OUTB pull-up (off, fast), 10 um for each 0.8 pF of PMOS gate load
*        NNB: OUTB pull-down (on, slow), 10 um for each 8 pF
*        NPD: pre-driver strength, in units of (2 um NMOS, 4 um PMOS), about one fifth of
*             the final stage's gate width
.subckt ls_buf IN OUT OUTB X VDDA VDD VSS NNO=1 NPO=1 NPB=1 NNB=1 NPD=1
* input inverter in the VDD domain: minimum LV devices, it only drives the shifter's NMOS
XI1N INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI1P INB IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* cross-coupled shifter: 20 um HV NMOS with only VDD (1.08 V at ss) on their gates must
* overpower 1 um / 1 um HV PMOS with up to 3.6 V of drive
XLN1 XB IN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XLN2 X INB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XLP1 XB X VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP2 X XB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ON: true copy taken from XB, which falls fast on the on edge (XLN1 pulls it down)
XB1N ON XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1P ON XB VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* delay chain for the on edge: two 1 um / 3 um inverters, ~1.5 ns a stage at 2.7 V: with the
* NAND and pre-drivers it sets the break-before-make gap (1 to 5 ns)
XD1N D1 ON VSS VSS sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1P D1 ON VDDA VDDA sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2N ON_D D1 VSS VSS sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2P ON_D D1 VDDA VDDA sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND(X, ON_D): X falls fast on the off edge (XLN2), and its 8 um PMOS lifts NB at once;
* the series NMOS (8 um) only act on the on edge
XNA1 NB X NM VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNA2 NM ON_D VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNA3 NB X VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNA4 NB ON_D VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* pre-drivers: N5 = AND (feeds the OUTB stage and the next pre-driver), N6 = NAND (feeds OUT)
XP5N N5 NB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m={NPD} as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP5P N5 NB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m={NPD} as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP6N N6 N5 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m={NPD} as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP6P N6 N5 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m={NPD} as=1.36p ad=1.36p ps=8.68u pd=8.68u
* final stage OUT: strong pull-down (off), weak pull-up (on); 10 um units, 2 fingers
XONN OUT N6 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m={NNO} as=3.4p ad=1.9p ps=21.36u pd=10.76u
XONP OUT N6 VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=2 m={NPO} as=3.4p ad=1.9p ps=21.36u pd=10.76u
* final stage OUTB: strong pull-up (off), weak pull-down (on)
XOBN OUTB N5 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m={NNB} as=3.4p ad=1.9p ps=21.36u pd=10.76u
XOBP OUTB N5 VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=2 m={NPB} as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends ls_buf
