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

# Adder vectors (written by the project)

Format, as read by `gilt_ramp/adder.py` (`python -m gilt_ramp.adder sim --vectors FILE [--bits N]`):
one add a line, `A B CIN` as three decimal integers separated by spaces or tabs (0 <= A, B < 2^N,
CIN 0 or 1); `#` starts a comment; blank lines are ignored. A line with another number of fields,
a non-decimal field, a value out of range, or a file without a vector is one error naming file and
line (exit 2), and no simulation starts.

| file | adds | what |
|---|---|---|
| adder_ci.vec | 32 | every carry-propagate length 0..4 six times (picked evenly from the 512 in order) + corner cases |
| adder_range.vec.invalid | - | malformed on purpose (A = 16 for 4 bits) |
| adder_fields.vec.invalid | - | malformed on purpose (two fields) |
| adder_empty.vec.invalid | - | malformed on purpose (no vector) |

# Schematics malformed on purpose (written by the project)

Fed to both LVS tools in place of gr_crlnand2_p1's hand-written schematic (`tests/test_garbled.py`);
each must be a failure of both tools, never a pass.

| file | what |
|---|---|
| empty.cdl.invalid | an empty schematic (0 bytes) |
| stub_one_pin.cdl.invalid | `.SUBCKT gr_crlnand2_p1 A_N` with no device: a one-pin stub of the cell |
