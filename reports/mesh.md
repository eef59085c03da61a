# gr_mesh: the second test block (issue 15 item 6), not yet routed clean

Written by hand from the runs of 2026-12-16 (branch h-cells), because the block report
(`make mesh`, gilt_ramp/block.py `report()`) needs a routed block: the detailed router did not reach
zero violations in the time there was. `make mesh` overwrites this file once it does.

## Design

`tests/cases/gr_mesh.v`, written from `tests/cases/gr_mesh.py` (gilt_ramp/netlist.py): 115 CRL boxes over
11 pipeline stages (four lanes of nine stages, NAND2 taps at every stage, a four-level NAND2 tree; every
variant of gr_crlbuf, gr_crlinv, gr_crlnand2, gr_crlsink). User command (the Makefile's `mesh` target):
`gilt-ramp block --verilog tests/cases/gr_mesh.v --utilisation 0.2 --density 0.28`: core 199.68 x 99.96 um
(17 rows x 416 sites), die 235.20 x 135.24 um.

## Routing with the compact cells' vertical rail columns

| step | result | wall / CPU (4 ORFS threads, machine loaded 17-22 on 8 cores) |
|---|---|---|
| global placement (3_3_place_gp) | done | 83 s / 52 s |
| CTS (4_1_cts) | done | 18 s |
| global routing (5_1_grt) | **overflow 0** on every layer (Metal2 2.2 %, Metal3 9.8 %, Metal4 8.1 %, Metal5 7.3 % used); with the old cells' Metal4 buses it overflowed by 36-97 at every setting tried | 585 s / 452 s, of which pin access 580 s / 449 s (2358 pins) |
| detailed routing (5_2_route) | 1694, 1468, 1302, 1128, 877, 764, 694, 662, 620, 608 violations after iterations 0..9; stopped (~5 % fewer an iteration) | ~52 min |

Violations after iteration 5 (ORFS `5_route_drc.rpt-5`, 877 markers): Metal3 585, Metal4 222, Metal2 51,
Metal5 18; metal spacing 544, shorts 332. 218 are same-net Metal3 spacings (a wire ending 0.02-0.07 um from
its own pin pad). 97 % lie inside CRL cells, most of them in the gate-pin bands by the row edges (cell y
0-0.75 um and 5.25-5.9 um): the gate pins' Metal3 pads sit at the contacted-poly pitch (0.51 um) while the
platform's tracks are 0.42 um (Metal2/Metal4, x) and 0.48 um (Metal3/Metal5, y), which repeat neither the
site (0.48 um) nor the row (5.88 um), so every placement sees its pins at another track offset and the
router reaches them off-track.

Tried: utilisation 0.12 / density 0.20 (core 256.80 x 129.36 um): 1967 violations after iteration 0
(1694 at 0.2 / 0.28): no better, stopped. Routing tracks on the tech LEF's own pitches (Metal2/4 0.48 um,
Metal3/5 0.42 um, which the cells' pins are drawn for, `lef.grid_report`): the router's pin access did
not finish its access patterns on gr_block in 15 minutes (56 s with the platform's tracks); reverted.

## Static timing (OpenSTA on the Verilog, `python -m gilt_ramp.block sta --verilog tests/cases/gr_mesh.v`)

Phases as clocks with their transition (written SDC, 10 ns ramps), every Liberty corner:

| corner | setup slack | hold slack | max-transition violations |
|---|---|---|---|
| typ_1p20V_25C | 5.829 ns | 5.008 ns | 0 |
| slow_1p08V_125C | 5.435 ns | 5.083 ns | 0 |
| fast_1p32V_m40C | 6.145 ns | 4.049 ns | 0 |

(0.1 s each.)

## Not done

Kit DRC, antenna, LVS and the gate-level vs extracted comparison of the routed mesh, and its CI test:
they need the routed block. The test is written (`tests/test_mesh.py` in commit 0613682: the user command,
kit DRC zero, antenna, LVS, structure, gate-level = ngspice on 8 random bits at tt/27 C) and was taken out
again so that CI does not fail on it.

## Figures

| figure | what | measured | goal | met |
|---|---|---|---|---|
| 15.mesh_drt | gr_mesh detailed-routing violations left by the user command (ORFS DRT) | 608 | <= 0 | no |
