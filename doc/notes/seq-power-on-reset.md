# Sequencer: no power-on reset, so VDD-good could release the drivers into any state

**Fault:** most of the sequencer's 28 flops had RESET_B tied high. Reset came only through
RST_N's two-flop synchroniser while the host clock ran, and the clock ran only on a CLK_REQ
from the same random state. The VDD-good detector (vddok) holds the drivers until VDD is up,
then releases them whatever state the flops took at power-up (OK rises at VDD 0.918 V at tt
and 0.862 V at ff_hot, bench powerup). A start in BOOST then closes one side's output PMOS
and ground NMOS with L empty, so V_S drives L through them. The whole-circuit run could not
show it, because XSPICE flops start at 0.

**Cause:** RST_N is synchronous by intent (a reset mid-flip lets the flip finish its count),
so it cannot serve as the power-on reset, and the VDD-good detector held only the drivers,
not the logic that drives them.

**Fix:** the sequencer has an asynchronous input POR_N, the VDD-good signal in the VDD
domain, that resets every flop while VDD is not good:

1. The state goes to RESET (4'b1111), pol high, and the timer, count, run_en, xfer_seen, arm
   and every synchroniser flop low. hit and armed are cleared by POR_N as well as by their
   own clears. Yosys maps the set flops (the state and pol) onto sg13g2_dfrbpq_1 with
   inverters at D and Q, so the sequencer keeps 28 flops of one kit cell and its XSPICE view
   needs no new cell. RST_N stays synchronous.
2. POR_N's release is not synchronised to the clock. That is harmless, because in RESET the
   flops reload their reset values and the timer counts up from 0, so a flop that misses the
   first edge after the release costs at most one clock of RESET.
3. The new cell por_shift, inside pwrstage beside vddok, shifts OK and OKB down to VDD. Two
   HV NMOS gated by OK and OKB set and reset a latch of long LV devices on VDD, so OK and OKB
   only drive gates and no current flows from V_DDA into VDD. The latch is a full one, since
   with V_DDA absent a PMOS pair alone leaves its low node floating (in a trial of the cell
   with vddok at tt, X drifted to 0.8 V and the output buffer drew 340 nA). A 5 um x 5 um MIM
   holds X at ground while VDD rises, so a VDD-first start also leaves POR_N low.
4. POR_N is buffered from X, which OKB holds low until vddok's last inverter has switched.
   XB is pulled low earlier, at OK 0.83 V (tt), and would have released the sequencer
   while OK was still rising.

The directed cases (tb/seq_cases.sv, Icarus) deposit each of the nine state codes and the
unused code 4'b0111 with the clock stopped and then pull POR_N low. Every output and every
flop takes its reset value with no clock edge. RST_N mid-flip still waits for the count, and
POR_N mid-flip opens A at once. All 33 cases passed at commit 027d9a9.

The table below gives VDD when OK rises through half of V_DDA and when POR_N rises through
0.5 V, from bench powerup on the schematic (commit 714f60b).

| corner  | vdd_at_ok_v | vdd_at_por_v |
|---------|-------------|--------------|
| tt      | 0.918       | 0.914        |
| ff_hot  | 0.862       | 0.859        |
| ss_cold | 0.758       | 0.500        |

POR_N rises 28 to 36 ns before OK reaches half of V_DDA, and 17 ns after OKB has fallen
through half of V_DDA (tt), when the level shifters' force is released too. The sequencer
then stays in RESET. Note that at ss_cold the bench's operating point fails and ngspice falls
back to its transient start, which leaves V_S and V_DDA at 1.90 V and OK at 1.87 V with VDD
at 0, both with and without the new cell. POR_N follows OKB there, high and low in turn
while OK sags to ~1.0 V between 3 and 7.5 us, and rises for good with OK near 8.0 us. The
ss_cold row shows that start, not the cell.

In trials of the cell with vddok alone (VDD to its corner value with V_DDA at 0, then V_DDA
to 3.0 V, then VDD down to 0.5 V and back), POR_N stayed low until OK rose at tt, ff at
70 C and ss at -20 C. The static current from VDD with OK high was 0.36 nA at tt, 6.8 nA at
ff and 0.03 nA at ss.

All figures in this note come from the schematic (no block is drawn yet).
