* vdiv: V_DIV = V_H / 8 for the V_m track-and-hold and the over-voltage guard
* (architecture, section 4; design review, DR-4).
* rhigh string of 8 equal units (7 over 1, so the ratio rests on matching, not on the
* sheet value): 5 Mohm each, 40 Mohm in all: 68 nA at 2.7 V (tt), 90 nA at 2.7 V with the
* low resistance corner (rhigh -25 %) hot (-10 %) is the limit.
* MIM compensation with equal units, C_bot : C_top = 7 : 1 = R_top : R_bot, so the ratio is
* flat in frequency and a step on V_H reaches V_DIV at once; C_bot = 11.4 pF (>= 10 pF
* also at the -10 % cap corner), C_top = 1.63 pF.
* Ports: VH   input, max(PT_P, PT_N), 0 to 3.3 V
*        VDIV output, V_H / 8
*        VSS  ground (rhigh body)
.subckt vdiv VH VDIV VSS
* 5 Mohm = 1360 ohm/sq x 1691 um / 0.46 um (effective width); 0.5 um wide, bends in layout.
* Each unit has ~80 fF to its body; with all bodies on ground the top string sags between
* the resistive and the capacitive ratio (a 14 % dip near 10 kHz and a 150 us tail after a
* step). Units 5 and 6 sit in an n-well tied to V_H, which balances the parasitic current
* to first order (their weights 9/16 + 11/16 against the string's 329/256): ratio within
* +-2 % to 1 MHz, and a step settles to 0.5 mV at once.
XR1 VH N1 VSS rhigh w=0.5u l=1691u
XR2 N1 N2 VSS rhigh w=0.5u l=1691u
XR3 N2 N3 VSS rhigh w=0.5u l=1691u
XR4 N3 N4 VSS rhigh w=0.5u l=1691u
XR5 N4 N5 VH rhigh w=0.5u l=1691u
XR6 N5 N6 VH rhigh w=0.5u l=1691u
XR7 N6 VDIV VSS rhigh w=0.5u l=1691u
XR8 VDIV VSS VSS rhigh w=0.5u l=1691u
* eight equal 33 x 33 um MIM units (1.63 pF each): one on top, seven below
XCT VH VDIV cap_cmim w=33u l=33u
XCB1 VDIV VSS cap_cmim w=33u l=33u
XCB2 VDIV VSS cap_cmim w=33u l=33u
XCB3 VDIV VSS cap_cmim w=33u l=33u
XCB4 VDIV VSS cap_cmim w=33u l=33u
XCB5 VDIV VSS cap_cmim w=33u l=33u
XCB6 VDIV VSS cap_cmim w=33u l=33u
XCB7 VDIV VSS cap_cmim w=33u l=33u
.ends vdiv
