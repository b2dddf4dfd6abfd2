# LNA bench cases

The files in this folder are the two-ports that tests/lna_benches.test puts in place of `xdut` in lna/benches/sp.sp and lna/benches/stability.sp, between port 1 at `rf` and port 2 at `rfout`. Their figures are worked by hand from each network's ABCD matrix against 50 ohm and are written as constants in the suite.

| case | network | hand figures |
|---|---|---|
| pad.inc | T pad of 8.578644, 141.4214 and 8.578644 ohm | S11 = S22 = 0, S21 = 1/sqrt(2) (-3.0103 dB), NF = 3.0103 dB at any temperature, 3.0856 dB at 27 C and 3.4928 dB at 85 C referred to 290 K |
| series.inc | 50 ohm in series | S11 = S22 = 1/3, S21 = S12 = 2/3, mu = 1 |
| ell.inc | 100 ohm in series, then 50 ohm to ground at port 2 | S11 = 3/7, S22 = -1/7, S21 = S12 = 2/7, mu = 5 |
| ell_flipped.inc | the ell turned round | S11 = -1/7, S22 = 3/7, S21 = S12 = 2/7, mu = 2 |
| pad_novalue.inc | the pad with no value on rseries1 | a run error |
| pad_unclosed.inc | the pad with an unclosed brace on rshunt | a run error |

A series resistor has mu = 1 for every value, because an open source leaves its output on the rim of the Smith chart. The ell is the case that tells mu from the mu with S11 and S22 swapped (5 against 2).

The two broken pads carry deliberate syntax errors. ngspice warns about rseries1 without a value, drops the line and simulates the rest, so the run prints plausible numbers for some figures. The unclosed brace is a fatal error.
