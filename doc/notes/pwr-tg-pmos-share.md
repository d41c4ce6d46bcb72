# Flip switch: the PMOS share was too small for the flip's sin^2-weighted resistance

What failed: the first cut of `tg` (5.98 kohm.um NMOS sized to 1.5 ohm at the 1.35 V
mid-swing, PMOS 1000 um) met the mid-swing figure of the tg bench (tg_ron_mid 1.46 ohm at tt),
but a flip integrates I^2 R over the whole swing. At 2.4 V common mode the NMOS has no
overdrive and a 1000 um PMOS gives 7.4 ohm; weighted by sin^2 of the flip's phase, the two
switches add 7.8 ohm at tt instead of 2.9 ohm. The estimate (device conductance from a DC
sweep at tt, ss_hot and ff_cold, folded over the flip's common-mode trajectory) gave
eta_F = 0.69 at tt and 0.64 at ss_hot.

Cause: the mid-swing common mode is not where the loop loses most; near the top of the
swing only the PMOS conducts while the current is still ~60 % of its peak.

Fix: PMOS 3000 um, NMOS 5000 um (the switch's corner spread must fit inside the 16.0 to
21.8 ohm loop window beside rppd's +-10 % and the inductor's +0.39 %/K). Bench pwrstage
(flip) then gave flip_eff 0.735 to 0.741 at tt, 0.698 at ss_hot and 0.770 at ff_cold,
before rppd was trimmed from 3.6 um to 3.5 um of length.
