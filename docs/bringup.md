# Bring-up of the gilt-ramp shuttle test die

What a tester needs to power the die, drive it and know what to expect. The layout is made by
`make die` (gilt_ramp/die.py); sizes, checks and the phase-wire currents are in reports/die.md.
Numbers quoted as expected come from simulation of the extracted layouts (reports/chain.md,
reports/energy.md, reports/reference.md; tt, 27 C, VDD = 1.2 V) unless said otherwise.

The second die, gr_die2 (the retractile adder of issue 17 with its pads), has its own section at the
end of this file ("The adder die gr_die2"), written by `make die2` from the code and reports/die2.md.

## The die

1268 x 1268 um with the seal ring, 32 pads (8 a side, 80 um pitch, 70 x 70 um bond pads), the
kit's sg13g2_io cells. Inside:

| structure | what it is | its pads |
|---|---|---|
| stepwise driver | gr_driver (issue 16, docs/driver.md): a sequencer (counter + decode, sg13g2 cells) switching each of four phase lines in 8 steps through 36 transmission gates onto a ladder of 7 MIM tanks (4.9 pF each) | VDD_DRV (its own supply), DRV_CLK in, RC_RSTN (reset, shared with the register chain) |
| shift register | gr_chain8: 8-stage CRL pipeline (16 dual-rail buffer boxes, 320 transistors), its four phases from the stepwise driver on chip | X0_N, X0_BN, X0_P, X0_BP in; X8_N out |
| energy chain | a second gr_chain8 whose four phases have pads of their own: the chain on ideal sources beside the driven one, and its phase current alone | E_PHI1, E_PHI2, E_PHI1B, E_PHI2B; X0_* in (shared); EX8_N out |
| CRL block | gr_block (issue 6; issue 21: every library cell): lane a = 4 buffer stages, lane b = 4 inverter stages, NAND2 stages n1..n4; also a MAJ3 carry chain with drive-x2 boxes, a static input through gr_rin / gr_rout and the switch, and the retractile gates on held inputs, whose inputs (c0, h0..h2, sin, en, enb) have no pad in gr_die and are left unconnected (only n4 is observed) | PHI1..PHI2B; lane a input a0 = X0_* (shared); lane b input b0 = B0_N, B0_BN, B0_P, B0_BP; out N4_N |
| ring oscillator | 13 stages of sg13g2 cells, divided by 16 | RO_EN in, RO_OUT out, VDD_REF |
| register chain | 8 x sg13g2_dfrbpq_1 | RC_CLK, RC_RSTN, RC_D in, RC_Q out, VDD_REF |

## Pad map

Seen from above, die origin lower left. Sides counter-clockwise: south (bottom) from left to
right, east (right) from bottom to top, north (top) from right to left, west (left) from top to
bottom. Bond pad centres: south pad k at x = 354 + 80 k, y = 95 um; east pad k at x = 1173,
y = 354 + 80 k; north pad k at x = 914 - 80 k, y = 1173; west pad k at x = 95, y = 914 - 80 k
(reports/die.md is generated from the same code as the layout).

| side | # | pad | cell | level | use |
|---|---|---|---|---|---|
| S | 0 | IOVSS | sg13g2_IOPadIOVss | 0 V | pad ring ground |
| S | 1 | X0_N | sg13g2_IOPadIn | 3.3 V logic in | data in, true, n wire |
| S | 2 | X0_BN | sg13g2_IOPadIn | 3.3 V logic in | data in, complement, n wire |
| S | 3 | X0_P | sg13g2_IOPadIn | 3.3 V logic in | data in, true, p wire (active low) |
| S | 4 | X0_BP | sg13g2_IOPadIn | 3.3 V logic in | data in, complement, p wire (active low) |
| S | 5 | X8_N | sg13g2_IOPadOut4mA | 3.3 V logic out | shift register out, true |
| S | 6 | VDD_DRV | sg13g2_IOPadAnalog (pad) | 1.2 V | supply of the stepwise driver alone (switches, n-well, sequencer) |
| S | 7 | IOVDD | sg13g2_IOPadIOVdd | 3.3 V | pad ring supply |
| E | 0 | VSS | sg13g2_IOPadVss | 0 V | core ground |
| E | 1 | EX8_N | sg13g2_IOPadOut4mA | 3.3 V logic out | energy chain out, true |
| E | 2 | RC_Q | sg13g2_IOPadOut4mA | 3.3 V logic out | register chain q |
| E | 3 | RC_D | sg13g2_IOPadIn | 3.3 V logic in | register chain d |
| E | 4 | RC_CLK | sg13g2_IOPadIn | 3.3 V logic in | register chain clock |
| E | 5 | RC_RSTN | sg13g2_IOPadIn | 3.3 V logic in | reset, active low: register chain and the driver's sequencer |
| E | 6 | VDD_REF | sg13g2_IOPadAnalog (pad) | 1.2 V | supply of ring oscillator and register chain only |
| E | 7 | VDD | sg13g2_IOPadVdd | 1.2 V | core supply (pad ring vdd) |
| N | 0 | RO_OUT | sg13g2_IOPadOut4mA | 3.3 V logic out | ring oscillator / 16 |
| N | 1 | RO_EN | sg13g2_IOPadIn | 3.3 V logic in | ring oscillator enable |
| N | 2 | DRV_CLK | sg13g2_IOPadIn | 3.3 V logic in | the driver's step clock (8 steps a ramp) |
| N | 3 | N4_N | sg13g2_IOPadOut4mA | 3.3 V logic out | block n4 true |
| N | 4 | B0_BP | sg13g2_IOPadIn | 3.3 V logic in | block b0 complement, p wire (active low) |
| N | 5 | B0_P | sg13g2_IOPadIn | 3.3 V logic in | block b0 true, p wire (active low) |
| N | 6 | B0_BN | sg13g2_IOPadIn | 3.3 V logic in | block b0 complement, n wire |
| N | 7 | B0_N | sg13g2_IOPadIn | 3.3 V logic in | block b0 true, n wire |
| W | 0 | E_PHI2B | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | energy chain phase /PHI2 |
| W | 1 | E_PHI1B | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | energy chain phase /PHI1 |
| W | 2 | E_PHI2 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | energy chain phase PHI2 |
| W | 3 | E_PHI1 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | energy chain phase PHI1 |
| W | 4 | PHI2B | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | phase /PHI2 of the block |
| W | 5 | PHI1B | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | phase /PHI1 |
| W | 6 | PHI2 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | phase PHI2 |
| W | 7 | PHI1 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | phase PHI1 |

Two pads changed use when the driver came (issue 16): S6 was X8_BN and N2 was N4_BN, the
complements of X8_N and N4_N. Each carried its true wire's bit inverted; without them a lost 0
(neither wire pulsing) reads as a 0 on those two outputs, while a lost 1 still shows. Enlarging the
die to 9 pads a side instead would cost 13 % more area (1348 um a side). The driver's reset shares
RC_RSTN: pulsing it also restarts the driver's start-up, which changes nothing on VDD_REF.

The phase, VDD_REF and VDD_DRV pads use the analog pad's low-impedance `pad` terminal: the bond pad is
one metal net with the on-die wire (clamped by the pad's diodes to IOVSS/IOVDD, so keep them
between 0 and IOVDD). The digital pads are the kit's: inputs take 3.3 V logic (IOVDD) and give
1.2 V inside; outputs give 3.3 V logic from 1.2 V inside.

## Power

| supply | level | what it feeds | expected current |
|---|---|---|---|
| IOVDD / IOVSS | 3.3 V | the pad ring (input buffers, output drivers, clamps) | set by the pads' loads; the 4 mA outputs toggle only when data moves |
| VDD / VSS | 1.2 V | the pads' core-side logic; the CRL chains' and block's wells and clamp bodies (no DC path) | CRL part: leakage only (nA); the rest is the pads' |
| VDD_DRV | 1.2 V (keep within 0.1 V of VDD: the driven chain's wells are on VDD) | the stepwise driver: the switches to level 8, their n-well, and the sequencer | see "The stepwise driver" below |
| VDD_REF | 1.2 V (keep within 0.1 V of VDD) | ring oscillator and register chain | ring on: ~0.29 mA (349 uW at tt/27 C; 340..356 uW over -40..125 C); ring off (RO_EN = 0): 3.5 nW (114 nW at 125 C); register chain at 100 MHz: 25 uW (constant data) .. 51 uW (alternating) |

Power-up: IOVSS/VSS at 0, then IOVDD, then VDD, VDD_REF and VDD_DRV, then the phases and DRV_CLK.
Hold RO_EN and RC_RSTN low until the supplies are up.

## The four phases

Every CRL structure runs on four trapezoidal phases, 0 to 1.2 V (levels as VDD):

- ramp time T = 10 ns (the default of the design; the chain keeps every idle wire within 5 % from
  10 ns up; at 1 ns the bits still come out but the idle wires are pushed towards threshold),
- period P = 5 T = 50 ns (20 MHz): each phase rises over T, stays high P/2 - T = 15 ns, falls over
  T, stays low 15 ns,
- PHI2 lags PHI1 by P/4 = 12.5 ns; PHI1B = 1.2 V - PHI1 and PHI2B = 1.2 V - PHI2 (the complements,
  ramping at the same times).

With PHI1 starting its rise at t = 0 (one period, as the simulation benches do it):

| phase | rises (over T) from | falls (over T) from |
|---|---|---|
| PHI1 | 0 + nP | 25 ns + nP |
| PHI2 | 12.5 ns + nP | 37.5 ns + nP |
| PHI1B | 25 ns + nP | 0 + nP |
| PHI2B | 37.5 ns + nP | 12.5 ns + nP |

Another ramp time T scales everything: P = 5 T, offsets P/4. Drive PHI1..PHI2B and E_PHI1..E_PHI2B
with the same waveforms (they may come from one 4-channel generator through separate current
meters; the E_ phases serve the energy chain alone, PHI1..PHI2B the block). The shift register's
phases come from the driver on chip (next section), with the same shape in 8 steps.

## Data in: the dual-rail input x0

A bit is four wires: X0_N and X0_P carry the true value (X0_N high and X0_P low = 1), X0_BN and
X0_BP the complement. Between bits all four rest: X0_N, X0_BN low; X0_P, X0_BP high. The input acts
as a virtual stage 0 on the phase pair PHI2B/PHI2: for bit k (k = 0, 1, ...), with PHI1 rising at
t = kP:

- bit 1: drive X0_N high and X0_P low, bit 0: X0_BN high and X0_BP low,
- from t = kP - 7.5 ns until t = kP + 17.5 ns (the middles of the simulated input ramps, which run
  from kP - 12.5 ns over T and from kP + 12.5 ns over T), then back to rest.

The pads give sharp edges inside (the kit's input buffer) where the simulation used ramps: this
costs energy in the pads (VDD), not in the phases; the timing above keeps every edge away from
the ramps of PHI1, on which the first stage samples the input.

The same four pads drive the shift register, the energy chain and the block's lane a (a0), so all
three take the same bit stream; run the driven shift register and the pad-driven structures one at a
time when their periods differ, or at the driver's period (below) for all. The block's lane b (B0_N, B0_BN, B0_P, B0_BP) is driven the same way with its own bits.

## Expected outputs

Outputs are the n wires of the last stages, ramping with their phase; the 4 mA output pad gives
a 3.3 V pulse while the wire is above its threshold (~0.6 V), i.e. from about T/2 after the rail
starts rising until about T/2 after it starts falling (add the pad's delay, a few ns).

| output | is high for | window for bit k (PHI1 rising at kP) |
|---|---|---|
| EX8_N | bit k of X0 = 1 | the last box F8 (rail PHI2B) holds bit k 1.75 P after the first stage took it: pulse from ~kP + 92.5 ns to ~kP + 117.5 ns (period 50 ns) |
| X8_N | bit k of X0 = 1 | the same on the driver's phases: from ~kP + 1.85 P to ~kP + 2.35 P (P = 500 ns at DRV_CLK = 80 MHz: ~kP + 925 ns .. kP + 1175 ns), PHI1 rising at kP as in the next section |
| N4_N | NAND(a, NOT b) = 1, with a = bit k of X0 and b = bit k of B0 (a3 = a0, b3 = NOT b0 after three inverters) | n4 sits on the rail of the block's F4 (PHI2B): from ~kP + 42.5 ns to ~kP + 67.5 ns (0.75 P after the first stage; from flow/block/gr_block.v, not simulated here) |
| RO_OUT | RO_EN high | a square wave of the ring frequency / 16: 85.9 MHz at tt/27 C (ring 1.374 GHz), 83.3..87.5 MHz over -40..125 C, 66.9..71.1 MHz at ss |
| RC_Q | RC_RSTN high | RC_D delayed by 8 clock edges (rising RC_CLK); simulated up to 100 MHz |

A 1 that does not come out (X8_N, EX8_N or N4_N quiet where a pulse is due) means a lost bit. All
outputs sit low between bits. The pipeline needs 2 periods before the first bit arrives.

## Currents of the phases, and the energy measurement

Per phase, per ramp, the chain charges (or recovers) about 4 n wires + 4 p wires of the chain,
~115 fF, plus its top-level wire (reports/die.md lists each phase's wire and block load): the
peak current at T = 10 ns is ~14 uA per phase for a chain (the table in reports/die.md gives each
phase net), the pads themselves add their ESD capacitance (the kit gives 0.22 pF for the digital
input pad; none for the analog one), i.e. ~26 uA more during a 10 ns ramp. Each phase pad also
carries an antenna gate load in the core beside it (gr_antgate: a 4 x 1 um NMOS gate to VSS, at
most 62 fF, ~7 uA more during a 10 ns ramp; reactive, like the rest).

Energy: integrate V x I of each E_PHI source over whole periods with the chain streaming data; the
reactive part (charge put in on the rise and taken back on the fall) cancels, what remains is the
loss. Expected for the energy chain at T = 10 ns, alternating data: 81 fJ per period for all four
phases and the DC supply together (reports/energy.md: 3.3 fJ per stage per bit plus ~63 fJ of
chain ends), i.e. ~1.6 uW at 20 MHz; 64 fJ at T = 100 ns, 71 fJ at 1 us, rising again beyond
(leakage). The pads' diodes and the board add their own loss: measure once with the phases applied
and the chain idle-rested (no bits: X0_* at rest), and once streaming; also sweep T (1 ns .. 10 us,
as in reports/energy.md). The static register chain as reference costs 31..64 fJ per flip-flop per
bit on VDD_REF (reports/reference.md; 4 CRL stages hold a bit as long as one flip-flop).

## The stepwise driver and the shift register on it

The driver (docs/driver.md; layout gr_driver, kit DRC and LVS in CI) makes the shift register's
four phases on chip: each line steps through 8 levels, VSS, the tanks T1..T7 (nominally k x 0.15 V)
and VDD_DRV, one level per step-clock cycle (a *slot*); a ramp is 8 slots, a period 40 slots.

What to apply:

- VDD_DRV = 1.2 V through its own current meter (it feeds nothing else), with VDD up;
- DRV_CLK: a square wave at 8 steps a ramp, high 75 % of each cycle (the switches may be on only
  while it is high: the low 25 % is the non-overlap time). The design point is 80 MHz: ramp
  T = 100 ns, period P = 40 cycles = 500 ns (2 MHz bit rate). Any slower clock scales T and P;
- RC_RSTN low for at least one DRV_CLK cycle, then high. The counter starts at the first falling
  edge of DRV_CLK after the release: that edge begins slot 0 of period 0, where PHI1 starts its ramp
  up (PHI1 rises in slots 0..7, PHI2 in 10..17, PHI1 falls in 20..27, PHI2 in 30..37; PHI1B and PHI2B
  mirror them, the table in docs/driver.md);
- the first 4 periods after the release are the start-up: the sequencer's `start` joins a string
  of 8 equal poly resistors (gr_drvdiv, 10 kOhm each) from VDD_DRV to VSS to the tanks, node k to
  tank k, while the lines already run the normal sequence (the shift register's data is meaningless
  then); the string draws about 15 uA from VDD_DRV while it is on and nothing after. On the
  extracted chain every tank is within a quarter step of k x 0.15 V from the 3rd period on, at tt
  27 C and ss 125 C (reports/driver.md); stream from the 5th period on;
- data on X0_* as in "Data in", with P = 500 ns and T = 100 ns and kP the start of PHI1's ramp in
  period k: for bit k hold the active wires from kP - 75 ns to kP + 175 ns.

What to expect:

- X8_N pulses for every 1, 1.75 periods after the first stage took the bit (the table above);
- the current from VDD_DRV, averaged over whole periods with data streaming, is the driver's whole
  draw: the charge the lines take from level 8 less what the tanks give back, plus the switch
  gates and the sequencer. Simulated (tt, 27 C, the extracted chain on the extracted switches,
  alternating bits; reports/driver.md): 176 fJ a period into the lines and 459 fJ a period into
  the switch gates, i.e. 1.1 uA at 2 MHz (1.3 uW), plus the sequencer's own draw, which dominates:
  19.5 pJ a period at 80 MHz (the routed sequencer at transistor level, tt 25 C; its clocking,
  two gated ring counters, is more than half of it), about 39 uW or 32 uA from VDD_DRV
  (reports/driver.md, which also gives -40 and 125 C for the rest). During the first 4 periods the
  start-up string adds about 15 uA;
  Measure once with data streaming and once with X0_* at rest (the lines' part hardly changes: it is the phases' charge, not the data's), and
  once with DRV_CLK stopped high after reset (the leakage);
- compare with the energy chain beside it: the same chain on ideal sources (E_PHI pads) at the same
  P and T, whose phase sources' net energy is the chain's own loss (12.9 fJ a period at T = 100 ns,
  reports/driver.md).

<!-- gr_die2: generated by `python -m gilt_ramp.die --die gr_die2 bringup` from gilt_ramp/dies.py, gilt_ramp/adder_spec.py, build/die2/results.json and reports/adder.md; edit those, not this -->

# The adder die gr_die2 (issue 17)

A second die for phase 2: the retractile-cascade 4-bit adder (docs/adder.md, reports/adder.md) with its pads. 1268 x 1188 um with the seal ring, 30 pads (8 on the south and north sides, 7 on the east and west), the same kit sg13g2_io cells and bond pads; sizes, checks and the clock currents are in reports/die2.md. Its clock pairs come from pads (issue 16's stepwise driver has not landed for them: gr_die's drives four phases, with no sequence for nested pairs): a tester drives 10 ramped sources.

## Pad map of the adder die

Sides and indices as for gr_die above; bond pad centres: south pad k at x = 354 + 80 k, y = 95 um; east pad k at x = 1173, y = 354 + 80 k; north pad k at x = 914 - 80 k, y = 1093; west pad k at x = 95, y = 834 - 80 k.

| pad | side | # | cell | level | use |
|---|---|---|---|---|---|
| VDD | S | 0 | sg13g2_IOPadVdd | 1.2 V | core 1.2 V (pad ring vdd: the pads' core side) |
| CK0B | S | 1 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 0, bottom rail (falls VDD -> VSS): level 0's cells |
| CK1B | S | 2 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 1, bottom rail (falls VDD -> VSS): level 1's cells |
| CK2B | S | 3 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 2, bottom rail (falls VDD -> VSS): level 2's cells |
| CK3B | S | 4 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 3, bottom rail (falls VDD -> VSS): level 3's cells |
| CK4B | S | 5 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 4, bottom rail (falls VDD -> VSS): level 4's cells |
| COUT | S | 6 | sg13g2_IOPadOut4mA | 3.3 V logic out | carry out, static (output cell OC, latched) |
| VSS | S | 7 | sg13g2_IOPadVss | 0 V | core ground (the adder's VSS) |
| IOVDD | E | 0 | sg13g2_IOPadIOVdd | 3.3 V | 3.3 V pad ring supply |
| S3 | E | 1 | sg13g2_IOPadOut4mA | 3.3 V logic out | sum bit 3, static (output cell O3, latched) |
| CK4 | E | 2 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 4, top rail (rises VSS -> VDD): level 4's cells |
| B3 | E | 3 | sg13g2_IOPadIn | 3.3 V logic in | operand B bit 3, static (input cell IB3) |
| A3 | E | 4 | sg13g2_IOPadIn | 3.3 V logic in | operand A bit 3, static (input cell IA3) |
| S2 | E | 5 | sg13g2_IOPadOut4mA | 3.3 V logic out | sum bit 2, static (output cell O2, latched) |
| CK3 | E | 6 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 3, top rail (rises VSS -> VDD): level 3's cells |
| IOVSS | N | 0 | sg13g2_IOPadIOVss | 0 V | pad ring ground |
| B2 | N | 1 | sg13g2_IOPadIn | 3.3 V logic in | operand B bit 2, static (input cell IB2) |
| A2 | N | 2 | sg13g2_IOPadIn | 3.3 V logic in | operand A bit 2, static (input cell IA2) |
| S1 | N | 3 | sg13g2_IOPadOut4mA | 3.3 V logic out | sum bit 1, static (output cell O1, latched) |
| B1 | N | 4 | sg13g2_IOPadIn | 3.3 V logic in | operand B bit 1, static (input cell IB1) |
| A1 | N | 5 | sg13g2_IOPadIn | 3.3 V logic in | operand A bit 1, static (input cell IA1) |
| S0 | N | 6 | sg13g2_IOPadOut4mA | 3.3 V logic out | sum bit 0, static (output cell O0, latched) |
| CK2 | N | 7 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 2, top rail (rises VSS -> VDD): level 2's cells |
| CK1 | W | 0 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 1, top rail (rises VSS -> VDD): level 1's cells |
| CIN | W | 1 | sg13g2_IOPadIn | 3.3 V logic in | carry in, static (into the adder's input cell IC) |
| B0 | W | 2 | sg13g2_IOPadIn | 3.3 V logic in | operand B bit 0, static (input cell IB0) |
| A0 | W | 3 | sg13g2_IOPadIn | 3.3 V logic in | operand A bit 0, static (input cell IA0) |
| CK0 | W | 4 | sg13g2_IOPadAnalog (pad) | 0..1.2 V ramp | clock pair 0, top rail (rises VSS -> VDD): level 0's cells |
| VDD_ADD | W | 5 | sg13g2_IOPadAnalog (pad) | 1.2 V | 1.2 V supply of the adder alone (its cells' VDD and n-wells): its DC current measured apart |
| VSS2 | W | 6 | sg13g2_IOPadVss | 0 V | core ground, another pad (a place the ring had left) |

The clock pads and VDD_ADD use the analog pad's low-impedance `pad` terminal: the bond pad is one metal net with the on-die wire (clamped by the pad's diodes to IOVSS/IOVDD: keep them between 0 and IOVDD). Inputs take 3.3 V logic and give 1.2 V inside (to the adder's static-to-dual-rail input cells); outputs give 3.3 V logic from the adder's output cells.

## Power (adder die)

| supply | level | what it feeds | expected current |
|---|---|---|---|
| IOVDD / IOVSS | 3.3 V | the pad ring (input buffers, output drivers, clamps) | set by the pads' loads; the outputs toggle at most once an add |
| VDD / VSS, VSS2 | 1.2 V | the pads' core side; VSS also the adder's ground | the pads' |
| VDD_ADD | 1.2 V (within 0.1 V of VDD: the inputs come from the pads at VDD) | the adder alone: its input cells' inverters, output latches, clamps, n-wells | the DC part of an add, 122.2 fJ at T = 2 ns (reports/adder.md, extracted, tt 27 C): 3.5 uA averaged at one add every 29 ns; leakage only with the clocks at rest |

Power-up: IOVSS/VSS at 0, then IOVDD, then VDD and VDD_ADD; every clock at rest (CK0..CK4 at 0 V, CK0B..CK4B at 1.2 V) before the inputs move. The output latches come up in no known state: the first add writes them.

## Clock waveforms (adder die), ramp T = 2 ns

5 nested pairs (pair 0 is also the output cells' window), each rail a trapezoid 0 <-> 1.2 V with ramps of T; a pair's bottom rail is the complement of its top rail (CKkB = 1.2 V - CKk, ramping at the same times). An add lasts P = 29 ns (34.5 M adds/s); times from the start of the add (t = 0 when the inputs change). Pairs rise in order, one step (2.5 ns = 1.25 T) apart, the top pair is held 1 T, then they fall in reverse order (docs/adder.md):

| pair | rails | rise starts ns | fall starts ns |
|---|---|---|---|
| 0 | CK0 / CK0B | 2.00 | 26.00 |
| 1 | CK1 / CK1B | 4.50 | 23.50 |
| 2 | CK2 / CK2B | 7.00 | 21.00 |
| 3 | CK3 / CK3B | 9.50 | 18.50 |
| 4 | CK4 / CK4B | 12.00 | 16.00 |

Any other T scales every time (P = 14.5 T).

## Inputs and expected outputs (adder die)

- A0..A3, B0..B3, CIN: static levels, changed at t = 0 of an add (1 T before CK0 rises, every rail at rest) and held until the add ends (t = P). The pads' sharp edges cost energy in the input cells' inverters (VDD_ADD), not in the clocks.
- S0..S3, COUT: the sum and carry of the add, latched by the output cells while the window (pair 0) is up and held after it falls: read them from t = 28 ns (the window down) plus the pad's delay until the next add's window rises (t = P + 2 ns). S = A + B + CIN, COUT the carry out of bit 3.
- Every add of the 512 combinations is checked on the extracted adder at -40/27/125 C (reports/adder.md).

## Clock currents (adder die)

Peak current a clock source gives (and takes back) on its ramps, from the adder's measured load and the die's wire (reports/die2.md); the pads' own capacitance and the antenna gate loads (<= 62 fF each) add to it at the pad:

| clock | T = 2 ns uA | T = 0.5 ns uA |
|---|---|---|
| CK0 | 206 | 823 |
| CK0B | 239 | 957 |
| CK1 | 191 | 765 |
| CK1B | 186 | 744 |
| CK2 | 125 | 498 |
| CK2B | 109 | 437 |
| CK3 | 101 | 404 |
| CK3B | 80 | 321 |
| CK4 | 90 | 362 |
| CK4B | 81 | 322 |

Energy: integrate V x I of every clock source over whole adds; the charge each rail puts in on its rise it takes back on its fall, what remains is the loss: 83.2 fJ an add for all clocks at T = 2 ns, 122.2 fJ from VDD_ADD and 30.5 fJ the static inputs' charge (drawn from VDD through the input pads' core side): 235.8 fJ in all (reports/adder.md, boundary a, where the other ramps are). Measure once with the inputs held (the same add repeated) and once with random adds, and sweep T as reports/adder.md does; the pads' diodes and the board add their own loss.

<!-- gr_die2: end of the generated section -->
