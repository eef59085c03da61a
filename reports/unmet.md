# Unmet figures

Generated from gilt_ramp/figures.py by `make unmet` (checked in CI). Every goal an open issue states and the library has not reached; `make release` refuses while this holds a row.

11 unmet.

| figure | issue | what | goal | measured | report | note |
|---|---|---|---|---|---|---|
| 13.chain_area_ffe | 13 | chain area per flip-flop equivalent (cells + routing) | <= 250 um2 | 514.6 um2 | reports/chain.md | gr_chain8 (compact cells, sink end) 1029.2 um2 / 2 flip-flop equivalents; first generation 1111.25; cells alone 226 um2: the Metal4 channels hold the rest |
| 13.chain_wire_c | 13 | chain wire C (extracted, total incl. coupling) | <= 8 fF | 15.13 fF | reports/energy.md | largest wire of gr_chain12's middle stage incl. gates and diffusion (reports/energy.md lists all 8); issue 13 quoted ~21 fF |
| 13.end_cost | 13 | end cost per chain per period | <= 5 fJ | 16.25 fJ | reports/energy.md | T = 100 ns, gr_chain12 device total - N x mid-chain stage; sink end (gr_crlsink) from chain.topology; fit intercept 16.25 fJ; measured with 0.15 um clears, now 0.30 um (ss 125 C) and not re-measured |
| 13.e_stage_bit | 13 | energy per stage per bit, best ramp, tt 27 C | <= 0.3 fJ | 0.4553 fJ | reports/energy.md | best ramp T = 100 ns, mean of the mid-chain stages, power integrated per device inside ngspice; fit slope 0.455 fJ |
| 13.ffe_vs_static | 13 | energy per flip-flop equivalent vs static chain, same bit rate | >= 50 x lower | 35.35 x lower | reports/energy.md | T = 100 ns (2 MHz), static sg13g2 chain at the same bit rate / 4 x mid-chain stage |
| 13.circulating | 13 | phase-source circulating energy per flip-flop equivalent per bit | <= 200 fJ | 317.1 fJ | reports/energy.md | T = 100 ns: energy the phase sources send out per period (positive part), slope over chain lengths x 4 stages |
| 14.ci_wall_aim | 14 | CI wall time, clean clone, 2 cores (aim) | <= 30 min | 47.6 min | reports/ci.md | as 14.ci_wall; 5206 CPU-s, so >= 43 min even perfectly parallel on 2 cores: it needs less work |
| 16.driver_loss | 16 | driver loss incl. gate drive and sequencer, per cycle | <= 0.2 x C_load VDD^2 | 15.6863 x C_load VDD^2 | reports/driver.md | `make driver`, gr_chain8 (C_load 0.890 pF, C V^2 1282 fJ), N 8, 100 ns ramp, tt 27 C: switches (steps 182, gate drive 459, leakage 1 fJ) 0.50 + the routed sequencer 19.5 pJ a period (transistor level; was 360 pJ by OpenSTA, now 25.6 by OpenSTA). Not reachable at this load: the sequencer's floor (~4 flops clocked a slot + the enable wires) is ~7 pJ = 5.5 C V^2; the switch gates alone are >= 0.2 C V^2 at 100 ns ramps whatever the load (a switch's width grows with its line's C); within the kit's MIM budget (tanks >= 10 x 2 lines) C V^2 <= 10.8 pJ. Met only for >= 56 pF a line at 400 ns ramps, 7.9 nF of tanks (30 x the kit's recommended MIM total): reports/driver.md |
| 16.ffe_vs_static_driver | 16 | energy per flip-flop equivalent with the driver counted vs static chain | >= 10 x lower | 0.0064 x lower | reports/driver.md | `make driver`: 10.06 pJ a flip-flop equivalent a bit (CRL + switches 327 fJ, the sequencer 9.74 pJ) vs 64.4 fJ for the extracted static register chain at 2 MHz: 156 x higher (was 2800 x). Not reachable: a flip-flop equivalent of gr_chain8 carries 0.445 pF of phase load (C V^2 641 fJ, 10 x the static flop); on ideal sources the chain already costs 6.4 fJ, the figure's limit, and the switches alone add ~320 fJ |
| 17.adder_energy | 17 | energy per add vs static sg13g2 ripple adder, tt 27 C, ideal clocks | >= 10 x lower | 1.3 x lower | reports/adder.md | best total (clocks + DC) at T = 50 ns: 164 vs 213 fJ (0.45 x before gr_rout_p1 removed the output latches' crowbar current); what is left is the DC supply's part, 171 fJ and independent of T: the input cells' inverters, the output cells' Q/QB (and their coupling), the clamps restoring wires pushed by the channels' coupling; the clock pairs' part is 39 fJ at 10 ns, -7 fJ at 50 ns |
| 17.adder_per_bit | 17 | energy per bit per add, 8 bits vs 4 bits | <= 1.3 x | 1.74 x | reports/adder.md | largest ratio over the ramps measured at 8 bits (1.74 at 2 ns, 1.62 at 10 ns): the level-grouped placement makes every wire longer with N (dual-rail wire C per bit 308 fF at 4 bits, 608 fF at 8), so the clocks' (RC/T)CV^2 part and the clamps' restoring of coupled wires grow faster than N; not a fixed or leakage cost. Fix: a bit-sliced placement with the clock pairs on TopMetal1 straps |
