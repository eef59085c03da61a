# gilt-ramp energy

Chains gr_chain{4,8,12} and cells, Magic-extracted, tt 27 C, alternating stream; written by `make energy` (gilt_ramp/energy.py) in 4 min.

## Method

- Power is integrated inside ngspice: a 0 V sensor on every terminal of every device in the extracted cell subcircuits, a B-source integrating each device's v·i into a 1 fF accumulator per box and device class (volts = fJ); the same at the top for the phase sources + DC supply (source total), the ideal sources driving x0 (input), and each phase's positive and negative power separately.
- Windows: accumulators read at whole period boundaries after the pipeline filled, two windows of 4 periods; each number is their mean (both are kept).
- Balance check: device total = source total + input within 0.2 fJ per period (every run, every window).
- Mid-chain stage: mean of stages 3..N-2 (F_j + I_j) of gr_chain12, per bit (one bit a period). Fit: E(N) = ends + N x per_stage of the device total over the chain lengths.
- End cost: device total of gr_chain12 - 12 x mid-chain stage (the chain's ends beyond ordinary stages; the end boxes come from chain.topology), beside the fit's intercept.
- Circulating energy: what the four phase sources send into the chain per period (integral of the positive part of each source's delivered power, summed); they take back all of it but the dissipation. Per stage: slope over chain lengths; per flip-flop equivalent (8 boxes = 4 stages) per bit.
- Static reference: sg13g2 register chain (8 x sg13g2_dfrbpq_1, ORFS-routed, Magic-extracted, gilt_ramp/reference.py) on the alternating stream at the CRL chain's bit rate (one bit a period), energy per flop per bit; 1 flop = 1 flip-flop equivalent.

## Figures (issue 13): second generation (this run) beside the first

| figure | first generation | measured | goal | met |
|---|---|---|---|---|
| chain wire C (extracted, total incl. coupling; largest wire of the middle stage) | 21 fF | 15 fF | <= 8 fF | NO |
| end cost per chain per period (longest chain's devices - N x mid-chain stage) | 51 fJ | 36.1 fJ | <= 5 fJ | NO |
| energy per stage per bit, best ramp (T = 30 ns), mid-chain | 0.84 fJ | 0.632 fJ | <= 0.3 fJ | NO |
| phase-source circulating energy per flip-flop equivalent per bit | 490 fJ | 329 fJ | <= 200 fJ | NO |
| static chain / CRL per flip-flop equivalent at 6.67 MHz | 17 x lower | 25.4 x lower | >= 50 x lower | NO |

Machine-readable (figure | measured | goal):

| figure | measured | goal |
|---|---|---|
| energy.wire_c | 15.02 fF | <= 8 fF |
| energy.end | 36.06 fJ | <= 5 fJ |
| energy.stage_bit | 0.6315 fJ | <= 0.3 fJ |
| energy.circulating | 328.6 fJ | <= 200 fJ |
| energy.vs_static | 25.39 x lower | >= 50 x lower |

## Chain energy per period against ramp time

| T ns | period ns | E gr_chain4 fJ | E gr_chain8 fJ | E gr_chain12 fJ | fit per stage fJ | fit ends fJ | fit residuals fJ | mid-chain stage/bit fJ (two windows) | end cost fJ | estimate fJ | mid / estimate | circulating per stage fJ | balance max fJ | hold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 30 | 150 | 38.56 | 41.10 | 43.63 | 0.634 | 36.03 | 0.00 / -0.00 / 0.00 | 0.632 (0.631 / 0.632) | 36.06 | 0.292 | 2.16 | 82.16 | 0.187 | ok |

Per box at the best ramp (T = 30 ns), gr_chain12, fJ per period (ends: the boxes outside the mid-chain stages):

| box | set_n | set_p | reset_n | reset_p | clamp_n | clamp_p | total |
|---|---|---|---|---|---|---|---|
| F12 (end) | 0.106 | 0.122 | 5.565 | 7.869 | 0.061 | 0.118 | 13.841 |
| I11 (end) | 0.056 | 0.066 | 5.623 | 7.969 | 0.034 | 0.076 | 13.825 |
| F8 | 0.084 | 0.100 | 0.041 | 0.058 | 0.004 | 0.013 | 0.298 |
| F10 | 0.082 | 0.101 | 0.040 | 0.058 | 0.004 | 0.015 | 0.301 |
| I7 | 0.056 | 0.066 | 0.039 | 0.056 | 0.048 | 0.087 | 0.353 |
| I9 | 0.056 | 0.067 | 0.039 | 0.056 | 0.052 | 0.094 | 0.364 |
| F4 | 0.084 | 0.100 | 0.041 | 0.058 | 0.004 | 0.013 | 0.298 |
| F6 | 0.082 | 0.101 | 0.040 | 0.058 | 0.005 | 0.015 | 0.301 |
| I3 | 0.056 | 0.066 | 0.039 | 0.056 | 0.048 | 0.087 | 0.353 |
| I5 | 0.056 | 0.067 | 0.039 | 0.056 | 0.052 | 0.094 | 0.364 |
| F2 (end) | 0.083 | 0.102 | 0.040 | 0.058 | 0.005 | 0.015 | 0.302 |
| I1 (end) | 0.022 | 0.036 | 0.021 | 0.036 | 0.054 | 0.097 | 0.266 |
| F11 (end) | 0.078 | 0.090 | 0.040 | 0.052 | 0.009 | 0.025 | 0.294 |
| I10 | 0.043 | 0.056 | 0.041 | 0.055 | 0.028 | 0.067 | 0.289 |
| F7 | 0.082 | 0.095 | 0.043 | 0.061 | 0.007 | 0.018 | 0.306 |
| I12 (end) | 0.055 | 0.066 | 3.489 | 4.163 | 0.788 | 0.930 | 9.490 |
| I6 | 0.043 | 0.056 | 0.043 | 0.061 | 0.028 | 0.067 | 0.297 |
| F3 | 0.082 | 0.095 | 0.043 | 0.061 | 0.007 | 0.018 | 0.306 |
| F9 | 0.084 | 0.098 | 0.043 | 0.062 | 0.007 | 0.018 | 0.312 |
| I2 (end) | 0.043 | 0.056 | 0.043 | 0.061 | 0.028 | 0.067 | 0.298 |
| I8 | 0.044 | 0.057 | 0.043 | 0.061 | 0.028 | 0.066 | 0.299 |
| F5 | 0.084 | 0.098 | 0.043 | 0.062 | 0.007 | 0.018 | 0.312 |
| I4 | 0.044 | 0.057 | 0.043 | 0.061 | 0.028 | 0.066 | 0.299 |
| F1 (end) | 0.068 | 0.081 | 0.043 | 0.062 | 0.004 | 0.010 | 0.267 |

Sources of gr_chain12 at T = 30 ns per period: phases + DC 44.99 fJ, input -1.17 fJ, devices 43.63 fJ; phases send out 992.97 fJ and take back 988.97 fJ.

## Wire capacitance (extracted)

Middle stage of gr_chain12: every Magic capacitor on the net (routing at the chain's top level, the driver's output bus and the receivers' input buses inside the cells), the gates it drives and the diffusion on it (one ngspice run per device kind and terminal).

| wire | routing fF | driver bus fF | receiver buses fF | gates fF | diffusion fF | total fF | Magic C to signal nets fF | Magic C to phases, rails fF |
|---|---|---|---|---|---|---|---|---|
| x6_n | 4.30 | 2.41 | 1.06 | 2.75 | 1.81 | 12.33 | 5.67 | 2.10 |
| x6_p | 4.31 | 3.80 | 1.02 | 3.81 | 1.79 | 14.73 | 6.16 | 2.98 |
| x6_bn | 3.16 | 2.67 | 1.07 | 2.75 | 1.81 | 11.46 | 4.23 | 2.66 |
| x6_bp | 3.13 | 3.49 | 1.04 | 3.81 | 1.79 | 13.26 | 4.33 | 3.33 |
| y6_n | 4.57 | 2.41 | 1.07 | 2.75 | 1.81 | 12.61 | 5.66 | 2.39 |
| y6_p | 4.58 | 3.81 | 1.03 | 3.81 | 1.79 | 15.02 | 6.15 | 3.28 |
| y6_bn | 3.28 | 2.68 | 1.06 | 2.75 | 1.81 | 11.58 | 4.45 | 2.56 |
| y6_bp | 3.14 | 3.50 | 1.02 | 3.81 | 1.79 | 13.26 | 4.55 | 3.12 |

Pass gate R averaged over the rail 4.45 kOhm (mid-rail 11.03 kOhm); the estimate uses these wires' C (mean of true and complement, n and p, for F and I).

| cell | T 30 ns |
|---|---|
| gr_crlbuf_p1 fJ/cycle | 0.700 |
| gr_crlnand2_p1 fJ/cycle | 0.782 |

## Static register chain at the CRL bit rate

| T ns | bit rate MHz | static fJ/flop/bit | CRL fJ per flip-flop equivalent per bit | static / CRL | ngspice s |
|---|---|---|---|---|---|
| 30 | 6.67 | 64.13 | 2.526 | 25.4 | 52 |

