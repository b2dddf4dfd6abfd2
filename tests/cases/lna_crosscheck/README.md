# LNA cross-check cases

The files in this folder are the two-ports that tests/lna_crosscheck.test puts in place of `xdut` in lna/benches/noise.sp and lna/benches/ac.sp, between the source at `rf` and the load at `rfout`. Their figures are worked by hand against 50 ohm and are written in the suite.

| case | network | hand figures |
|---|---|---|
| pad.inc | T pad of 8.578644, 141.4214 and 8.578644 ohm | S21 = 1/sqrt(2) (-3.0103 dB), NF = 3.0103 dB at the simulation temperature, 3.0856 dB at 27 C and 3.4928 dB at 85 C referred to 290 K |
| pad_unclosed.inc | the pad with an unclosed brace on rshunt | a fatal ngspice error |

The pad's own noise equals that of the source at the simulation temperature T, so F = 1 + T/290 referred to a 290 K source. The unclosed brace is a deliberate syntax error.
