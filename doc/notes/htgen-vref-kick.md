# htgen: VREF lagged the held V_A (tail-node kick through the input device)

**Seen:** bench `htgen`, tt. At the crossing, VREF sat 2.5 mV below the held C2 voltage in every
half period, and the first use of C1 lowered it by 5 mV.

**Cause:** the comparator's hv PMOS input pair has its bulk on the tail node T. T swings from
VDD (ramp above the reference) down to ~0.5 V when SYN resets the ramp. That kicks ~30 fC into
the gate on VREF. The select switch was a lone hv PMOS with V_SG = V_A, deep in weak inversion
(Gohm). It returned that charge to the 10 pF only slowly, so VREF still lagged at T/4. The
first-use loss is charge sharing: VREF's ~100 fF came from 0 V (empty C2) onto C1.

**Fix:** a transmission gate. Its hv NMOS (V_GS = VDD - V_A = 0.64 V at ss_cold, ~0.6 Mohm)
settles VREF within ~0.1 us. What is left is a systematic -1.6 mV at the crossing, because T
there is ~0.3 V below its value at SYN. That is about +0.15 % of duty, and it partly cancels
the comparator's delay. The first-use charge sharing (half period 3, +0.5 % duty) remains and is
listed.
