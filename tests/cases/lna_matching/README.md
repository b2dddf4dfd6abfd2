# LNA matching cases

The files in this folder stand in for `lna/lna.spice` in copies of `lna/benches/mirror.sp` and `lna/benches/cex.sp` that tests/lna_matching.test makes. Each defines `lna` with the block's own pins, so the bench's fixture, sources and control lines run unchanged, and its figure is known by hand.

| case | block | hand figure |
|---|---|---|
| ideal_mirror.inc | IREF into a diode, 45.9 times IREF out of LS | ratio_error_pct = 100 (45.9/45 - 1) = 2.000 |
| ideal_cex.inc | a 60 fF base and seven 100 fF units from RFIN to LS, bit 0's unit at `bit0_unit` (101 fF) | unit_mismatch_pct = 100 (101/(701/7) - 1) = 0.8559, and 0.0428 and 0.0514 with bit 0 at 100.05 and 100.06 fF |
| stuck_cex.inc | the same units wired straight to LS | a run error, because the mean unit is zero |

ngspice's own voltage-controlled switch stays open in an AC analysis whatever its control voltage, so each bit of ideal_cex.inc is switched by a B source of 1 mohm on and 1 Tohm off.
