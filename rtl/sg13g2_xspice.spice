* =============================================================================
* sg13g2_xspice.spice   event-driven views of the kit's logic cells
* =============================================================================
* Pins follow the kit's subcircuits without VDD and VSS. Delays are the typical
* Liberty's (1.2 V, 25 C) at 50 ps input slew and 5 fF load, rounded to 5 ps,
* on the last gate of each cell; inner gates take the 1 ps minimum. A _N input
* goes through its own inverter, because the kit's cells buffer it too.
*
* Rise and fall delays are equal, the mean of the two. XSPICE never cancels a
* pending output event, so with a rise slower than the fall a short input
* glitch leaves the late rise as the final value; equal delays keep every
* gate's events in order. For the same reason a flop's reset delay equals its
* clock delay, and d_dff's own rise and fall delays (1 ns by default, added to
* the clock delay) are set to the minimum.

* -----------------------------------------------------------------------------
* Inverters, buffers, ties
* -----------------------------------------------------------------------------

.subckt sg13g2_inv_1_xspice Y A
a1 A Y inv_d
.model inv_d d_inverter(rise_delay=40p fall_delay=40p input_load=3f)
.ends

.subckt sg13g2_buf_1_xspice X A
a1 A X buf_d
.model buf_d d_buffer(rise_delay=75p fall_delay=75p input_load=2f)
.ends

.subckt sg13g2_buf_2_xspice X A
a1 A X buf_d
.model buf_d d_buffer(rise_delay=80p fall_delay=80p input_load=3f)
.ends

.subckt sg13g2_buf_4_xspice X A
a1 A X buf_d
.model buf_d d_buffer(rise_delay=85p fall_delay=85p input_load=4f)
.ends

.subckt sg13g2_buf_8_xspice X A
a1 A X buf_d
.model buf_d d_buffer(rise_delay=80p fall_delay=80p input_load=9f)
.ends

.subckt sg13g2_tiehi_xspice L_HI
a1 L_HI high_d
.model high_d d_pullup(load=1f)
.ends

.subckt sg13g2_tielo_xspice L_LO
a1 L_LO low_d
.model low_d d_pulldown(load=1f)
.ends

* -----------------------------------------------------------------------------
* NAND, NOR
* -----------------------------------------------------------------------------

.subckt sg13g2_nand2_1_xspice Y A B
a1 [A B] Y nand_d
.model nand_d d_nand(rise_delay=50p fall_delay=50p input_load=3f)
.ends

.subckt sg13g2_nand3_1_xspice Y A B C
a1 [A B C] Y nand_d
.model nand_d d_nand(rise_delay=70p fall_delay=70p input_load=3f)
.ends

.subckt sg13g2_nand4_1_xspice Y A B C D
a1 [A B C D] Y nand_d
.model nand_d d_nand(rise_delay=85p fall_delay=85p input_load=3f)
.ends

.subckt sg13g2_nand2b_1_xspice Y A_N B
a1 A_N a inv_d
a2 [a B] Y nand_d
.model inv_d  d_inverter(rise_delay=30p fall_delay=30p input_load=2f)
.model nand_d d_nand(rise_delay=60p fall_delay=60p input_load=3f)
.ends

.subckt sg13g2_nand3b_1_xspice Y A_N B C
a1 A_N a inv_d
a2 [a B C] Y nand_d
.model inv_d  d_inverter(rise_delay=30p fall_delay=30p input_load=2f)
.model nand_d d_nand(rise_delay=70p fall_delay=70p input_load=3f)
.ends

.subckt sg13g2_nor2_1_xspice Y A B
a1 [A B] Y nor_d
.model nor_d d_nor(rise_delay=60p fall_delay=60p input_load=3f)
.ends

.subckt sg13g2_nor3_1_xspice Y A B C
a1 [A B C] Y nor_d
.model nor_d d_nor(rise_delay=80p fall_delay=80p input_load=3f)
.ends

.subckt sg13g2_nor4_1_xspice Y A B C D
a1 [A B C D] Y nor_d
.model nor_d d_nor(rise_delay=100p fall_delay=100p input_load=3f)
.ends

.subckt sg13g2_nor2b_1_xspice Y A B_N
a1 B_N b inv_d
a2 [A b] Y nor_d
.model inv_d d_inverter(rise_delay=40p fall_delay=40p input_load=2f)
.model nor_d d_nor(rise_delay=60p fall_delay=60p input_load=3f)
.ends

* -----------------------------------------------------------------------------
* AND, OR, XOR
* -----------------------------------------------------------------------------

.subckt sg13g2_and2_1_xspice X A B
a1 [A B] X and_d
.model and_d d_and(rise_delay=90p fall_delay=90p input_load=3f)
.ends

.subckt sg13g2_and3_1_xspice X A B C
a1 [A B C] X and_d
.model and_d d_and(rise_delay=110p fall_delay=110p input_load=3f)
.ends

.subckt sg13g2_and4_1_xspice X A B C D
a1 [A B C D] X and_d
.model and_d d_and(rise_delay=125p fall_delay=125p input_load=3f)
.ends

.subckt sg13g2_or2_1_xspice X A B
a1 [A B] X or_d
.model or_d d_or(rise_delay=100p fall_delay=100p input_load=3f)
.ends

.subckt sg13g2_or3_1_xspice X A B C
a1 [A B C] X or_d
.model or_d d_or(rise_delay=120p fall_delay=120p input_load=3f)
.ends

.subckt sg13g2_or4_1_xspice X A B C D
a1 [A B C D] X or_d
.model or_d d_or(rise_delay=145p fall_delay=145p input_load=3f)
.ends

.subckt sg13g2_xor2_1_xspice X A B
a1 [A B] X xor_d
.model xor_d d_xor(rise_delay=90p fall_delay=90p input_load=5f)
.ends

.subckt sg13g2_xnor2_1_xspice Y A B
a1 [A B] Y xnor_d
.model xnor_d d_xnor(rise_delay=90p fall_delay=90p input_load=5f)
.ends

* -----------------------------------------------------------------------------
* AND-OR, OR-AND, multiplexer
* -----------------------------------------------------------------------------

.subckt sg13g2_a21o_1_xspice X A1 A2 B1
a1 [A1 A2] a and_d
a2 [a B1] X or_d
.model and_d d_and(rise_delay=1p fall_delay=1p input_load=3f)
.model or_d  d_or(rise_delay=110p fall_delay=110p input_load=3f)
.ends

.subckt sg13g2_a21oi_1_xspice Y A1 A2 B1
a1 [A1 A2] a and_d
a2 [a B1] Y nor_d
.model and_d d_and(rise_delay=1p fall_delay=1p input_load=3f)
.model nor_d d_nor(rise_delay=80p fall_delay=80p input_load=3f)
.ends

.subckt sg13g2_a22oi_1_xspice Y A1 A2 B1 B2
a1 [A1 A2] a and_d
a2 [B1 B2] b and_d
a3 [a b] Y nor_d
.model and_d d_and(rise_delay=1p fall_delay=1p input_load=3f)
.model nor_d d_nor(rise_delay=80p fall_delay=80p input_load=3f)
.ends

.subckt sg13g2_a221oi_1_xspice Y A1 A2 B1 B2 C1
a1 [A1 A2] a and_d
a2 [B1 B2] b and_d
a3 [a b C1] Y nor_d
.model and_d d_and(rise_delay=1p fall_delay=1p input_load=3f)
.model nor_d d_nor(rise_delay=110p fall_delay=110p input_load=3f)
.ends

.subckt sg13g2_o21ai_1_xspice Y A1 A2 B1
a1 [A1 A2] a or_d
a2 [a B1] Y nand_d
.model or_d   d_or(rise_delay=1p fall_delay=1p input_load=3f)
.model nand_d d_nand(rise_delay=85p fall_delay=85p input_load=3f)
.ends

* The consensus term (A0 and A1) keeps X steady while S moves with both data
* inputs high, as the kit's transmission-gate mux does.
.subckt sg13g2_mux2_1_xspice X A0 A1 S
a1 [A0 ~S] a and_d
a2 [A1 S] b and_d
a3 [A0 A1] c and_d
a4 [a b c] X or_d
.model and_d d_and(rise_delay=1p fall_delay=1p input_load=3f)
.model or_d  d_or(rise_delay=115p fall_delay=115p input_load=3f)
.ends

* -----------------------------------------------------------------------------
* Flip-flops
* -----------------------------------------------------------------------------

.subckt sg13g2_dfrbpq_1_xspice Q CLK D RESET_B
a1 D CLK NULL ~RESET_B Q NULL dff_d
.model dff_d d_dff(clk_delay=180p reset_delay=180p rise_delay=1p fall_delay=1p data_load=2f clk_load=3f reset_load=5f)
.ends

.subckt sg13g2_dfrbp_1_xspice Q Q_N CLK D RESET_B
a1 D CLK NULL ~RESET_B Q Q_N dff_d
.model dff_d d_dff(clk_delay=190p reset_delay=190p rise_delay=1p fall_delay=1p data_load=2f clk_load=3f reset_load=5f)
.ends
