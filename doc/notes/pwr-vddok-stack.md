# VDD-good detector: a stack of long PMOS threw the whole-circuit run off

**Seen:** bench system, tt, from power-up: 'timestep too small' at 58 ns (with a copy of the
kit's PSP compiled with a print of any terminal voltage above 8 V; the kit's own build
stopped at 5.4 us). Of 8,900 such prints, 8,000 came from the load of the VDD-good detector:
six 0.3 um / 100 um HV PMOS in series and a seventh across four of them.

**Cause:** the inner nodes of that stack carry almost no charge (a few tenths of a fF of
junction) and sit between devices of ~10 nS; Newton's first iterate after a step put them
tens to hundreds of volts off, and PSP compiled by OpenVAF has no voltage limiting.

**Fix:** one 0.3 um / 500 um device (drawn as a meander) and one 0.3 um / 250 um device for
the hysteresis, with no inner nodes; the sense NMOS went from 0.3 um / 16 um to 0.5 um / 10 um
to keep the threshold inside VDD's range (0.80 V at tt and V_DDA 2.5 V; later 1 um / 4 um,
pwr-vddok-threshold.md), load ~31 nA at 2.5 V while VDD is up.

All figures in this note come from the runs it names, on the schematic (no block is drawn yet).
