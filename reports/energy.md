# gilt-ramp energy

Chains gr_chain{4,8,12} and cells, Magic-extracted, tt 27 C, alternating stream; written by `make energy` (gilt_ramp/energy.py) in 24 min.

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
| chain wire C (extracted, total incl. coupling; largest wire of the middle stage) | 21 fF | 15.13 fF | <= 8 fF | NO |
| end cost per chain per period (longest chain's devices - N x mid-chain stage) | 51 fJ | 16.25 fJ | <= 5 fJ | NO |
| energy per stage per bit, best ramp (T = 100 ns), mid-chain | 0.84 fJ | 0.4553 fJ | <= 0.3 fJ | NO |
| phase-source circulating energy per flip-flop equivalent per bit | 490 fJ | 317.1 fJ | <= 200 fJ | NO |
| static chain / CRL per flip-flop equivalent at 2 MHz | 17 x lower | 35.35 x lower | >= 50 x lower | NO |

Rows for gilt_ramp/figures.py (the unmet list):

## Figures

| figure | what | measured | goal | met |
|---|---|---|---|---|
| 13.chain_wire_c | chain wire C (extracted, total incl. coupling) | 15.13 fF | <= 8 fF | no |
| 13.end_cost | end cost per chain per period | 16.25 fJ | <= 5 fJ | no |
| 13.e_stage_bit | energy per stage per bit, best ramp, tt 27 C | 0.4553 fJ | <= 0.3 fJ | no |
| 13.ffe_vs_static | energy per flip-flop equivalent vs static chain, same bit rate | 35.35 x lower | >= 50 x lower | no |
| 13.circulating | phase-source circulating energy per flip-flop equivalent per bit | 317.1 fJ | <= 200 fJ | no |


## Chain energy per period against ramp time

| T ns | period ns | E gr_chain4 fJ | E gr_chain8 fJ | E gr_chain12 fJ | fit per stage fJ | fit ends fJ | fit residuals fJ | mid-chain stage/bit fJ (two windows) | end cost fJ | estimate fJ | mid / estimate | circulating per stage fJ | balance max fJ | integration | hold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 5 | 58.28 | 97.79 | 137.24 | 9.870 | 18.80 | -0.01 / 0.02 / -0.01 | 9.870 (9.870 / 9.870) | 18.80 | 8.914 | 1.11 | 83.38 | 0.139 | trap | 24 violations |
| 10 | 50 | 20.98 | 26.31 | 31.65 | 1.334 | 15.64 | -0.00 / 0.00 / -0.00 | 1.334 (1.334 / 1.334) | 15.64 | 0.891 | 1.50 | 79.52 | 0.023 | trap | ok |
| 30 | 150 | 18.16 | 20.70 | 23.25 | 0.636 | 15.61 | -0.00 / 0.00 / -0.00 | 0.636 (0.636 / 0.636) | 15.61 | 0.297 | 2.14 | 79.29 | 0.036 | trap | ok |
| 100 | 500 | 18.08 | 19.90 | 21.72 | 0.455 | 16.25 | 0.00 / -0.00 / 0.00 | 0.455 (0.455 / 0.455) | 16.25 | 0.089 | 5.11 | 79.27 | 0.051 | trap | ok |
| 200 | 1000 | 19.47 | 21.56 | 23.65 | 0.523 | 17.37 | 0.00 / -0.00 / 0.00 | 0.523 (0.523 / 0.523) | 17.37 | 0.045 | 11.74 | 79.41 | 0.053 | trap | ok |
| 1000 | 5000 | 34.56 | 40.61 | 46.67 | 1.514 | 28.50 | 0.00 / -0.00 / 0.00 | 1.515 (1.515 / 1.515) | 28.49 | 0.009 | 169.95 | 80.13 | 0.064 | trap | ok |

Per box at the best ramp (T = 100 ns), gr_chain12, fJ per period (ends: the boxes outside the mid-chain stages), in chain order:

| box | set_n | set_p | reset_n | reset_p | clamp_n | clamp_p | total |
|---|---|---|---|---|---|---|---|
| F1 (outside mid) | 0.038 | 0.059 | 0.024 | 0.061 | 0.003 | 0.006 | 0.191 |
| I1 (outside mid) | 0.013 | 0.033 | 0.016 | 0.049 | 0.044 | 0.076 | 0.230 |
| F2 (outside mid) | 0.054 | 0.076 | 0.022 | 0.056 | 0.004 | 0.010 | 0.221 |
| I2 (outside mid) | 0.020 | 0.038 | 0.023 | 0.059 | 0.023 | 0.052 | 0.213 |
| F3 | 0.048 | 0.065 | 0.023 | 0.059 | 0.005 | 0.012 | 0.213 |
| I3 | 0.030 | 0.045 | 0.021 | 0.054 | 0.039 | 0.068 | 0.257 |
| F4 | 0.054 | 0.075 | 0.021 | 0.055 | 0.003 | 0.008 | 0.218 |
| I4 | 0.020 | 0.038 | 0.023 | 0.060 | 0.023 | 0.051 | 0.216 |
| F5 | 0.050 | 0.068 | 0.023 | 0.061 | 0.005 | 0.012 | 0.219 |
| I5 | 0.030 | 0.045 | 0.021 | 0.055 | 0.042 | 0.073 | 0.266 |
| F6 | 0.053 | 0.076 | 0.021 | 0.056 | 0.004 | 0.010 | 0.220 |
| I6 | 0.020 | 0.037 | 0.023 | 0.059 | 0.023 | 0.051 | 0.213 |
| F7 | 0.048 | 0.066 | 0.023 | 0.059 | 0.005 | 0.012 | 0.213 |
| I7 | 0.030 | 0.045 | 0.021 | 0.054 | 0.039 | 0.068 | 0.257 |
| F8 | 0.054 | 0.075 | 0.022 | 0.055 | 0.003 | 0.008 | 0.217 |
| I8 | 0.020 | 0.038 | 0.023 | 0.060 | 0.023 | 0.051 | 0.216 |
| F9 | 0.050 | 0.068 | 0.023 | 0.061 | 0.005 | 0.012 | 0.219 |
| I9 | 0.030 | 0.045 | 0.021 | 0.055 | 0.042 | 0.073 | 0.266 |
| F10 | 0.053 | 0.076 | 0.021 | 0.056 | 0.004 | 0.010 | 0.220 |
| I10 | 0.020 | 0.037 | 0.023 | 0.059 | 0.023 | 0.051 | 0.213 |
| F11 (outside mid) | 0.048 | 0.065 | 0.023 | 0.059 | 0.005 | 0.012 | 0.213 |
| I11 (outside mid) | 0.030 | 0.045 | 0.269 | 0.170 | 0.039 | 0.068 | 0.621 |
| F12 (outside mid) | 0.139 | 0.148 | 0.273 | 0.174 | 0.040 | 0.049 | 0.823 |
| I12 (outside mid) | 0.026 | 0.044 | 0.030 | 0.051 | 0.242 | 0.161 | 0.554 |
| S (outside mid) | 0.019 | 0.034 | - | - | 6.956 | 8.002 | 15.010 |

Sources of gr_chain12 at T = 100 ns per period: phases + DC 22.99 fJ, input -1.23 fJ, devices 21.72 fJ; phases send out 993.95 fJ and take back 1009.23 fJ.

## Wire capacitance (extracted)

Middle stage of gr_chain12: every Magic capacitor on the net (routing at the chain's top level, the driver's output bus and the receivers' input buses inside the cells), the gates it drives and the diffusion on it (one ngspice run per device kind and terminal).

| wire | routing fF | driver bus fF | receiver buses fF | gates fF | diffusion fF | total fF | Magic C to signal nets fF | Magic C to phases, rails fF |
|---|---|---|---|---|---|---|---|---|
| x6_n | 4.01 | 2.52 | 1.36 | 2.75 | 1.81 | 12.45 | 5.76 | 2.13 |
| x6_p | 4.06 | 3.87 | 1.31 | 3.81 | 1.79 | 14.84 | 6.26 | 2.99 |
| x6_bn | 2.87 | 2.78 | 1.36 | 2.75 | 1.81 | 11.58 | 4.33 | 2.68 |
| x6_bp | 2.87 | 3.58 | 1.33 | 3.81 | 1.79 | 13.37 | 4.43 | 3.34 |
| y6_n | 4.28 | 2.52 | 1.37 | 2.75 | 1.81 | 12.73 | 5.76 | 2.41 |
| y6_p | 4.34 | 3.88 | 1.32 | 3.81 | 1.79 | 15.13 | 6.25 | 3.29 |
| y6_bn | 3.00 | 2.78 | 1.36 | 2.75 | 1.81 | 11.70 | 4.55 | 2.58 |
| y6_bp | 2.88 | 3.59 | 1.31 | 3.81 | 1.79 | 13.38 | 4.65 | 3.13 |

Pass gate R averaged over the rail 4.45 kOhm (mid-rail 11.03 kOhm); the estimate uses these wires' C (mean of true and complement, n and p, for F and I).

| cell | T 1 ns | T 10 ns | T 30 ns | T 100 ns | T 200 ns | T 1000 ns |
|---|---|---|---|---|---|---|
| gr_crlbuf_p1 fJ/cycle | 2.270 | 0.847 | 0.702 | 0.650 | 0.681 | 1.264 |
| gr_crlnand2_p1 fJ/cycle | 4.887 | 1.090 | 0.807 | 0.754 | 0.820 | 1.670 |

## Static register chain at the CRL bit rate

| T ns | bit rate MHz | static fJ/flop/bit | CRL fJ per flip-flop equivalent per bit | static / CRL | ngspice s |
|---|---|---|---|---|---|
| 1 | 200 | 63.90 | 39.481 | 1.6 | 41 |
| 10 | 20 | 64.03 | 5.336 | 12.0 | 52 |
| 30 | 6.67 | 64.13 | 2.545 | 25.2 | 55 |
| 100 | 2 | 64.37 | 1.821 | 35.3 | 52 |
| 200 | 1 | 64.78 | 2.093 | 30.9 | 78 |
| 1000 | 0.2 | 67.12 | 6.060 | 11.1 | 176 |

