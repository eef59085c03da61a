# gilt-ramp energy

Chains gr_chain{4,8,12} and cells, Magic-extracted, tt 27 C, alternating stream; written by `make energy` (gilt_ramp/energy.py) in 16 min.

## Method

- Power is integrated inside ngspice: a 0 V sensor on every terminal of every device in the extracted cell subcircuits, a B-source integrating each device's v·i into a 1 fF accumulator per box and device class (volts = fJ); the same at the top for the phase sources + DC supply (source total), the ideal sources driving x0 (input), and each phase's positive and negative power separately.
- Integration: `.option method=trap reltol=2e-6` in the energy bench; gear's numerical damping takes energy out of the wire capacitors and shows in the balance, and the sink's clears need the tight reltol (gr_chain4, 200 ns: balance -0.38 fJ at reltol 1e-4, -0.04 at 2e-6; the device total moves 1.6 %; gilt_ramp/energy.py).
- Windows: accumulators read at whole period boundaries after the pipeline filled, two windows of 4 periods; each number is their mean (both are kept).
- Balance check: device total = source total + input within 0.2 fJ per period (every run, every window).
- Mid-chain stage: mean of stages 3..N-2 (F_j + I_j) of gr_chain12, per bit (one bit a period). Fit: E(N) = ends + N x per_stage of the device total over the chain lengths.
- End cost: device total of gr_chain12 - 12 x mid-chain stage (the chain's ends beyond ordinary stages; the end boxes come from chain.topology), beside the fit's intercept.
- Circulating energy: what the four phase sources send into the chain per period (integral of the positive part of each source's delivered power, summed); they take back all of it but the dissipation. Per stage: slope over chain lengths; per flip-flop equivalent (8 boxes = 4 stages) per bit.
- Static reference: sg13g2 register chain (8 x sg13g2_dfrbpq_1, ORFS-routed, Magic-extracted, gilt_ramp/reference.py) on the alternating stream at the CRL chain's bit rate (one bit a period), energy per flop per bit; 1 flop = 1 flip-flop equivalent.

## Figures (issue 13): second generation (this run) beside the first

| figure | first generation | measured | goal | met |
|---|---|---|---|---|
| chain wire C (extracted, total incl. coupling; largest wire of the middle stage) | 21 fF | 15.12 fF | <= 8 fF | NO |
| end cost per chain per period (longest chain's devices - N x mid-chain stage) | 51 fJ | 16.3 fJ | <= 5 fJ | NO |
| energy per stage per bit, best ramp (T = 100 ns), mid-chain | 0.84 fJ | 0.4557 fJ | <= 0.3 fJ | NO |
| phase-source circulating energy per flip-flop equivalent per bit | 490 fJ | 320.2 fJ | <= 200 fJ | NO |
| static chain / CRL per flip-flop equivalent at 2 MHz | 17 x lower | 35.32 x lower | >= 50 x lower | NO |

Rows for gilt_ramp/figures.py (the unmet list):

## Figures

| figure | what | measured | goal | met |
|---|---|---|---|---|
| 13.chain_wire_c | chain wire C (extracted, total incl. coupling) | 15.12 fF | <= 8 fF | no |
| 13.end_cost | end cost per chain per period | 16.3 fJ | <= 5 fJ | no |
| 13.e_stage_bit | energy per stage per bit, best ramp, tt 27 C | 0.4557 fJ | <= 0.3 fJ | no |
| 13.ffe_vs_static | energy per flip-flop equivalent vs static chain, same bit rate | 35.32 x lower | >= 50 x lower | no |
| 13.circulating | phase-source circulating energy per flip-flop equivalent per bit | 320.2 fJ | <= 200 fJ | no |


## Chain energy per period against ramp time

| T ns | period ns | E gr_chain4 fJ | E gr_chain8 fJ | E gr_chain12 fJ | fit per stage fJ | fit ends fJ | fit residuals fJ | mid-chain stage/bit fJ (two windows) | end cost fJ | estimate fJ | mid / estimate | circulating per stage fJ | balance max fJ | integration | hold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 5 | 58.14 | 97.54 | 136.89 | 9.843 | 18.78 | -0.01 / 0.02 / -0.01 | 9.843 (9.843 / 9.843) | 18.77 | 8.878 | 1.11 | 84.18 | 0.139 | trap | 24 violations |
| 10 | 50 | 21.07 | 26.41 | 31.74 | 1.334 | 15.74 | -0.00 / 0.00 / -0.00 | 1.334 (1.334 / 1.334) | 15.74 | 0.888 | 1.50 | 80.32 | 0.029 | trap | ok |
| 30 | 150 | 18.26 | 20.80 | 23.35 | 0.637 | 15.71 | 0.00 / -0.00 / 0.00 | 0.637 (0.637 / 0.637) | 15.71 | 0.296 | 2.15 | 80.08 | 0.042 | trap | ok |
| 100 | 500 | 18.12 | 19.94 | 21.77 | 0.456 | 16.30 | 0.00 / -0.00 / 0.00 | 0.456 (0.456 / 0.456) | 16.30 | 0.089 | 5.13 | 80.06 | 0.056 | trap | ok |
| 200 | 1000 | 19.40 | 21.50 | 23.59 | 0.523 | 17.31 | 0.00 / -0.00 / 0.00 | 0.523 (0.523 / 0.523) | 17.31 | 0.044 | 11.78 | 80.15 | 0.060 | trap | ok |
| 1000 | 5000 | 33.14 | 39.18 | 45.22 | 1.510 | 27.10 | 0.00 / -0.00 / 0.00 | 1.510 (1.511 / 1.510) | 27.10 | 0.009 | 170.14 | 80.93 | 0.071 | trap | ok |

Per box at the best ramp (T = 100 ns), gr_chain12, fJ per period (ends: the boxes outside the mid-chain stages), in chain order:

| box | set_n | set_p | reset_n | reset_p | clamp_n | clamp_p | total |
|---|---|---|---|---|---|---|---|
| F1 (outside mid) | 0.039 | 0.058 | 0.024 | 0.060 | 0.003 | 0.007 | 0.191 |
| I1 (outside mid) | 0.013 | 0.033 | 0.016 | 0.048 | 0.047 | 0.074 | 0.230 |
| F2 (outside mid) | 0.054 | 0.076 | 0.022 | 0.055 | 0.004 | 0.010 | 0.221 |
| I2 (outside mid) | 0.020 | 0.038 | 0.023 | 0.057 | 0.027 | 0.049 | 0.214 |
| F3 | 0.049 | 0.065 | 0.024 | 0.058 | 0.005 | 0.012 | 0.213 |
| I3 | 0.029 | 0.045 | 0.022 | 0.052 | 0.044 | 0.065 | 0.257 |
| F4 | 0.055 | 0.075 | 0.022 | 0.053 | 0.003 | 0.009 | 0.218 |
| I4 | 0.020 | 0.039 | 0.024 | 0.058 | 0.028 | 0.047 | 0.217 |
| F5 | 0.051 | 0.068 | 0.024 | 0.059 | 0.005 | 0.012 | 0.219 |
| I5 | 0.030 | 0.045 | 0.022 | 0.053 | 0.047 | 0.070 | 0.266 |
| F6 | 0.054 | 0.076 | 0.022 | 0.054 | 0.004 | 0.010 | 0.220 |
| I6 | 0.019 | 0.037 | 0.023 | 0.057 | 0.027 | 0.048 | 0.213 |
| F7 | 0.049 | 0.066 | 0.024 | 0.058 | 0.005 | 0.012 | 0.213 |
| I7 | 0.029 | 0.045 | 0.022 | 0.052 | 0.044 | 0.065 | 0.257 |
| F8 | 0.055 | 0.075 | 0.022 | 0.053 | 0.003 | 0.009 | 0.218 |
| I8 | 0.020 | 0.039 | 0.024 | 0.058 | 0.028 | 0.047 | 0.216 |
| F9 | 0.051 | 0.068 | 0.024 | 0.059 | 0.005 | 0.012 | 0.219 |
| I9 | 0.030 | 0.045 | 0.022 | 0.053 | 0.047 | 0.070 | 0.267 |
| F10 | 0.054 | 0.076 | 0.022 | 0.054 | 0.004 | 0.010 | 0.220 |
| I10 | 0.019 | 0.037 | 0.023 | 0.057 | 0.027 | 0.049 | 0.213 |
| F11 (outside mid) | 0.048 | 0.065 | 0.024 | 0.057 | 0.005 | 0.012 | 0.213 |
| I11 (outside mid) | 0.029 | 0.045 | 0.185 | 0.220 | 0.044 | 0.065 | 0.588 |
| F12 (outside mid) | 0.138 | 0.148 | 0.189 | 0.224 | 0.037 | 0.044 | 0.779 |
| I12 (outside mid) | 0.026 | 0.043 | 0.030 | 0.051 | 0.214 | 0.183 | 0.546 |
| S (outside mid) | 0.019 | 0.034 | - | - | 7.093 | 7.993 | 15.140 |

Sources of gr_chain12 at T = 100 ns per period: phases + DC 23.05 fJ, input -1.23 fJ, devices 21.77 fJ; phases send out 1004.33 fJ and take back 1020.03 fJ.

## Wire capacitance (extracted)

Middle stage of gr_chain12: every Magic capacitor on the net (routing at the chain's top level, the driver's output bus and the receivers' input buses inside the cells), the gates it drives and the diffusion on it (one ngspice run per device kind and terminal).

| wire | routing fF | driver bus fF | receiver buses fF | gates fF | diffusion fF | total fF | Magic C to signal nets fF | Magic C to phases, rails fF |
|---|---|---|---|---|---|---|---|---|
| x6_n | 4.01 | 2.51 | 1.36 | 2.75 | 1.81 | 12.44 | 5.78 | 2.10 |
| x6_p | 4.05 | 3.88 | 1.31 | 3.81 | 1.79 | 14.84 | 6.27 | 2.97 |
| x6_bn | 2.87 | 2.78 | 1.35 | 2.75 | 1.81 | 11.56 | 4.34 | 2.65 |
| x6_bp | 2.85 | 3.59 | 1.32 | 3.81 | 1.79 | 13.36 | 4.44 | 3.32 |
| y6_n | 4.28 | 2.51 | 1.35 | 2.75 | 1.81 | 12.71 | 5.77 | 2.37 |
| y6_p | 4.33 | 3.88 | 1.31 | 3.81 | 1.79 | 15.12 | 6.26 | 3.27 |
| y6_bn | 2.90 | 2.78 | 1.36 | 2.75 | 1.81 | 11.60 | 4.63 | 2.40 |
| y6_bp | 2.83 | 3.59 | 1.31 | 3.81 | 1.79 | 13.33 | 4.72 | 3.01 |

Pass gate R averaged over the rail 4.45 kOhm (mid-rail 11.03 kOhm); the estimate uses these wires' C (mean of true and complement, n and p, for F and I).

| cell | T 1 ns | T 10 ns | T 30 ns | T 100 ns | T 200 ns | T 1000 ns |
|---|---|---|---|---|---|---|
| gr_crlbuf_p1 fJ/cycle | 2.276 | 0.851 | 0.706 | 0.653 | 0.683 | 1.266 |
| gr_crlnand2_p1 fJ/cycle | 4.887 | 1.093 | 0.809 | 0.756 | 0.822 | 1.671 |

## Static register chain at the CRL bit rate

| T ns | bit rate MHz | static fJ/flop/bit | CRL fJ per flip-flop equivalent per bit | static / CRL | ngspice s |
|---|---|---|---|---|---|
| 1 | 200 | 63.90 | 39.372 | 1.6 | 44 |
| 10 | 20 | 64.03 | 5.335 | 12.0 | 54 |
| 30 | 6.67 | 64.13 | 2.549 | 25.2 | 62 |
| 100 | 2 | 64.37 | 1.823 | 35.3 | 51 |
| 200 | 1 | 64.78 | 2.092 | 31.0 | 62 |
| 1000 | 0.2 | 67.12 | 6.042 | 11.1 | 180 |

