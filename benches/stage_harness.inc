* stage_harness.inc: the test harness of benches ls and pwrstage, one power stage with its
* transducer capacitor (23 nF), inductor and storage node, driven as the sequencer drives it:
* from the park (SP closed), A closes at 2.1 us for 1.0 us (energize), on its falling edge BP
* closes until 4.085 us (the inductor's zero current, set from the bench); SP opens at 5.0 us,
* A closes at 5.1 us for 7.0 us (flip) and opens into the park. Logic from kit buffers fed by
* PWL sources with 5 ns edges; the bias block's 10 nA sink on IB. The benches include
* ../spice/pwrstage.spice and the time-step marks of these edges (build/bench/stage_marks.inc).
VDDS vdds 0 {vdd}
CP pp pn 23n
* the transducer's terminals to ground: ~5 pF of pad, package and board each, and 100 Mohm of
* board leakage; without them PT's common mode rests on junction leakage alone while SP and
* SN are open, and Newton lost it at a flip's first edge (doc/notes/pwr-driver-convergence.md)
CPPG pp 0 5p
CPNG pn 0 5p
RPPG pp 0 100meg
RPNG pn 0 100meg
L1 lp li 220u
RL1 li ln 4.9 tc1=0.0039
VAM vsi vs 0
CS vs cse 10u
RCS cse 0 20m
VVS vsx 0 {vs}
RVS vsx vs 1
* C_P charged to ~2.7 V by a current pulse across it (as the transducer charges it), with PT_N
* held by SP; a start from the bench's own operating point (none converges with C_P or C_S
* floating at a set voltage)
IPT pn pp PWL(0 0 0.1u 0 0.15u 62.1m 1.1u 62.1m 1.15u 0)
IB ib 0 10n
VSP spi 0 PWL(0 {vdd} 5u {vdd} 5.005u 0)
VA ai 0 PWL(0 0 2.1u 0 2.105u {vdd} 3.1u {vdd} 3.105u 0 5.1u 0 5.105u {vdd} 12.1u {vdd} 12.105u 0)
VB bi 0 PWL(0 0 3.1u 0 3.105u {vdd} 4.085u {vdd} 4.09u 0)
XBS sp spi vdds 0 sg13g2_buf_2
XBA a ai vdds 0 sg13g2_buf_2
XBB bp bi vdds 0 sg13g2_buf_2
XS pp pn lp ln vsi vh vdda vdds 0 sp 0 a bp 0 ib por_n pwrstage
* POR_N into the sequencer's reset pin: ~150 um of Metal2 and a cell input
CPOR por_n 0 25f
