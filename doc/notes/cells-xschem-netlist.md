# cells: netlisting the xschem leaf cells

**Seen:** the first netlisting of the leaf cells' schematics (`tools/netlist_cells.sh`).

1. **Parameters lost.** `xschem --tcl 'set top_is_subckt 1'` on `cells/ls_buf.sch` wrote
   `.subckt ls_buf IN OUT OUTB X VDDA VDD VSS` without `NNO=1 NPO=1 NPB=1 NNB=1 NPD=1`. Its
   devices still read `m={NPD}` and the rest, so every instance of ls_buf would have failed.
   Cause: xschem writes a cell as the top level with its ports only. It writes a symbol's
   template (the parameters with their defaults) only when it netlists the cell as a block
   below another sheet. Fix: the script netlists a generated sheet that holds one instance of
   each cell's symbol. It then cuts each `.subckt CELL ... .ends` block out of the result. The
   port order still comes from the symbol (`cells/CELL.sym`).
2. **A wrong kit folder.** The shell here sets `PDK=sky130A`. The kit's xschemrc takes its
   model and menu folders from `$PDK`, so it stopped at the sky130A kit's folder.
   Netlisting still went on, because the symbols are found by the xschemrc's own folder.
   Fix: the script runs xschem with `PDK=ihp-sg13g2`.
3. **Silent errors.** xschem exited 10 on the generated sheet and printed no reason: with `-q`
   and no `-r` it closes stdout and stderr. The reason was "undriven node" on the symbols'
   input pins, which had only net labels on them. Fix: `-r` keeps the messages. Each symbol's
   input pin now gets an input pin of the sheet, its output a sheet output, and its inout a
   sheet inout. xschem exits 0 now. A symbol pin that the schematic lacks, or a missing kit
   symbol, still makes the script fail (both were tried).

**Check:** all 15 cells come out equal to the hand-written netlists: the same ports in order,
parameters, devices, models, sizes, as/ad/ps/pd and connectivity. The only change is that
xschem writes the defaults `ng=1 m=1` (MOS), `m=1 b=0` (rppd, rhigh) and `m=1` (MIM, C)
out in full. The benches tg, pkdet and htgen at tt gave the same figures on both netlists.
