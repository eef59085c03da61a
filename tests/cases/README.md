# Bit streams (written by the project)

Format, as read by `gilt_ramp/bits.py` and `gilt-ramp chain --bits FILE`:
- the characters `0` and `1` are bits, in order;
- `#` starts a comment that runs to the end of the line;
- whitespace (spaces, tabs, newlines) is ignored anywhere;
- any other character, or a file with no bit at all, is an error naming file, line and column,
  and no simulation starts.

| file | bits | what |
|---|---|---|
| zeros.bits | 16 | all zeros |
| ones.bits | 16 | all ones |
| alternating.bits | 16 | 0101... |
| walking_one.bits | 32 | a single 1 walking through 16 bits, twice |
| prbs64.bits | 64 | PRBS7 (x^7 + x^6 + 1), seed 1111111 |
| transitions.bits | 5 | 00110: every bit transition once; the Monte Carlo stream (gilt_ramp/montecarlo.py) |
| bad_char.bits.invalid | - | malformed on purpose (a `2`) |
| empty.bits.invalid | - | malformed on purpose (no bits) |
