# Two-tone cases

The files in this folder are the inputs of tests/twotone.test that are written by hand. The records of the memoryless cubic y = a1 x + a3 x^3 (a1 = 10, a3 = -200) are sampled by the suite itself and written under build/tests/twotone. The cubic's hand intercept is -1.7609 dBm per tone, where IM3 equals the fundamental at a tone of sqrt(4 |a1| / (3 |a3|)) across the matched 50 ohm input.

| case | content | expected |
|---|---|---|
| cubic.sp | the cubic as a B source behind a matched 50 ohm input, two tones at -40 dBm, with the run lines of lna/benches/twotone.sp | IIP3 within 0.5 dB of the hand value |
| empty.txt | a waveform with no line | the waveform is empty |
| garbled.txt | a waveform whose third line holds nan | line 3 cannot be read |
| no_f2.tones | a tones file without f2_hz | no f2_hz |
| no_record.tones | a tones file without a record line | no record |
| garbled.tones | f2_hz given with a unit | line 2 cannot be read |

The deck reads -1.68 dBm, about 0.08 dB above the hand value, at the bench's step. A maximum step ten times finer brings the deck to -1.762 dBm, which places the offset in the transient's steps and the interpolation of linearize.
