# Whole circuit: measurements failed on repeated time values

**Seen:** a whole run of bench system at tt (schematic) ran to its end, and himmel_flip/measure.py
stopped on it with "system.dat: time does not rise": 17,765 of its 136,920 rows repeated the
time before them, from the first flip on.

**Cause:** wrdata wrote time with ngspice's default eight digits; past a few milliseconds
that cannot tell apart the 0.25 ns marks after logic edges, nor the picosecond steps at a
switch's edge.

**Fix:** the deck sets `option numdgt=15` before its `tran` (benches/system.sp), so time is
written to 16 digits. measure.py still refuses time that does not rise, so a repeat would stop
the measurement again rather than pass unseen.
