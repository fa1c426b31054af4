# Test cases

The sinc3 cases are bitstreams of the ideal loop, written by `make cases` (model/cases.py), and
every file says so in its first line. A file holds one bit a line (1 is +1, 0 is -1) after that
comment line, as the testbench presents them from the release of rst_n, one a clock. The first two
bits fall while the decimator's reset synchronizer still holds the filter, so a file of
128 N + 2 bits gives N words.

| File | Input (full scale) | Words |
|---|---|---|
| sinc3_sine.bits | -6 dBFS, 1 kHz sine | 48 |
| sinc3_dc_plus_quarter.bits | +0.25 | 24 |
| sinc3_dc_minus_half.bits | -0.5 | 24 |
| sinc3_ramp.bits | ramp from -0.9 to +0.9 | 64 |
| sinc3_overload.bits | +1.2, then -1.2 | 48 |

The overload case drives the loop past full scale, so its bits stay at one level long enough for
the output to reach both of its limits: +2^21, which is saturated to 2^21 - 1, and -2^21. The
sinc3_sim bench also plays the sine case with a second reset after 2617 bits, part-way through a
word, and expects the words of that stretch followed by all 48 words again.
