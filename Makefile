# gilt-ramp: `make` builds every cell into build/; `make test` runs every check.
# Each target installs what it needs (a venv under build/venv from pyproject.toml).
PYTHON ?= python3
VENV   := build/venv
VPY    := $(VENV)/bin/python
GR     := $(VENV)/bin/gilt-ramp
JOBS   ?= $(shell nproc)

.PHONY: all venv cells drc lvs check report docs unmet release xor-report test pex sim sim-150 chain chain-150 energy reference reference-sweep driver driver-layout driver-150 views sta block block-sim mesh die die-drc die2 die2-drc montecarlo antenna adder adder-150 clean

all: cells views block die die-drc die2 die2-drc
	@echo "== make: cells in build/gds, LEF in views/lef, Liberty in views/lib, block and dies in build/block, build/die, build/die2, pictures in build/pictures"

$(VENV)/.installed: pyproject.toml
	@echo "== setting up $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -e '.[test]'
	@touch $@

venv: $(VENV)/.installed

cells: venv
	@echo "== cells: Magic device generators + klayout.db placement/wiring"
	$(GR) build all
	@echo "== pictures: build/pictures/<cell>.png"
	$(GR) picture all

drc: venv
	@echo "== drc: kit run_drc.py --no_density, every cell between taps + abutment array"
	$(GR) check --only drc --jobs $(JOBS)

lvs: venv
	@echo "== lvs: kit KLayout deck and Magic + netgen against the hand-written schematics"
	$(GR) check --only lvs --jobs $(JOBS)

check: venv
	$(GR) check --jobs $(JOBS)

report: check
	$(GR) report

docs: venv
	$(GR) template-doc
	$(GR) driver-doc
	$(VPY) -m gilt_ramp.adder_doc

unmet: venv
	@echo "== unmet: reports/unmet.md from gilt_ramp/figures.py (the one list of unmet figures)"
	$(VPY) -m gilt_ramp.figures write

release: venv
	@$(VPY) -m gilt_ramp.figures release

xor-report: venv
	@echo "== xor-report: every cell and the near copies of kit cells scored against sg13g2_stdcell (reports/xor.md)"
	$(VPY) -m gilt_ramp.xor report --jobs $(JOBS)

test: venv
	@echo "== test: every check (cells, views, chain, blocks, dies, driver, adder, damaged copies), the test files in lanes side by side (tests/lanes.py), each a pytest process with its own build/lanes/<lane>"
	GILT_RAMP_JOBS=$(JOBS) $(VPY) tests/lanes.py

pex: venv
	@echo "== pex: Magic C extraction of every cell into build/pex (pre_layout=0 on extracted devices)"
	$(GR) pex all

sim: venv
	@echo "== sim: extracted cells in ngspice vs Verilog, tt and ss at -40, 27, 125 C (reports/sim.md)"
	$(GR) sim --all --corners tt ss --temps -40 27 125 --report --jobs $(JOBS)

sim-150: venv
	@echo "== sim-150: extracted cells at 150 C, tt and ss"
	$(GR) sim --all --corners tt ss --temps 150 --jobs $(JOBS)

chain: venv
	@echo "== chain: gr_chain8 layout (DRC, LVS), every stream at -40/27/125 C, reports/chain.md, PNGs"
	$(VPY) -m gilt_ramp.chainrun --temps -40 27 125 --report --jobs $(JOBS)

chain-150: venv
	@echo "== chain-150: gr_chain8, every stream at 150 C (tt)"
	$(VPY) -m gilt_ramp.chainrun --temps 150 --jobs $(JOBS)

energy: venv
	@echo "== energy: chains of 4/8/12 stages (power integrated per device inside ngspice), buffer and NAND2 at 6 ramp times (1 ns .. 1 us), wire C, static chain at the same bit rates; reports/energy.md, build/pictures/energy.png"
	$(GR) energy --report --jobs $(JOBS)

reference: venv
	@echo "== reference: ring oscillator + register chain from sg13g2_stdcell (ORFS, kit DRC/LVS, Magic C, ngspice tt/27 C)"
	$(VPY) -m gilt_ramp.reference all

driver: venv
	@echo "== driver: stepwise power-clock driver on gr_chain8 (ngspice, extracted): energy tables at -40/27/125 C, vs N and ramp, settling, every stream; sequencer (ORFS) and static reference; reports/driver.md"
	$(VPY) -m gilt_ramp.driver --jobs $(JOBS)

driver-layout: venv
	@echo "== driver-layout: the whole driver gr_driver (sequencer via ORFS, switches, buses, tanks, phase stub): kit DRC and LVS"
	$(VPY) -m gilt_ramp.drvlayout check --cores $(JOBS)

driver-150: venv
	@echo "== driver-150: the driven chain at 150 C (tt): energy table and every stream"
	$(VPY) -m gilt_ramp.driver --jobs $(JOBS) --temps 150 --no-static

reference-sweep: venv
	@echo "== reference-sweep: same, ngspice at tt/ss x -40/27/125 C (every bit stream)"
	$(VPY) -m gilt_ramp.reference all --sweep

views: cells
	@echo "== views: views/lef/gilt_ramp.lef from the cells' GDS; views/lib/*.lib (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C) from ngspice on the extracted cells"
	$(VPY) -c "from gilt_ramp import lef; print(lef.write())"
	$(VPY) -m gilt_ramp.liberty write --jobs $(JOBS)

sta: venv
	@echo "== sta: OpenSTA on the 8-stage CRL chain, phases as clocks, every Liberty corner + phases too close (reports/sta.md)"
	$(VPY) -m gilt_ramp.sta --report

# BLOCK=file.v [SDC=file.sdc] [UTIL=0.45] [NAME=top]: a user's CRL block instead of gr_block
BLOCK_ARGS = $(if $(BLOCK),--verilog $(BLOCK),) $(if $(SDC),--sdc $(SDC),) $(if $(UTIL),--utilisation $(UTIL),) $(if $(NAME),--name $(NAME),)
block: venv
	@echo "== block: $(if $(BLOCK),$(BLOCK),gr_block (flow/block)) placed and routed by ORFS, kit DRC, LVS, structure, report (build/blocks/<name>)"
	$(VPY) -m gilt_ramp.block all $(BLOCK_ARGS)

block-sim: venv
	@echo "== block-sim: $(if $(BLOCK),$(BLOCK),gr_block): gate-level (Icarus, the cells' models) vs ngspice on the extracted routed block, tt 27 C"
	$(VPY) -m gilt_ramp.block sim $(BLOCK_ARGS)

mesh: venv
	@echo "== mesh: the second test block tests/cases/gr_mesh.v through the user command, then its gate-level vs extracted streams"
	$(VPY) -m gilt_ramp.block all --verilog tests/cases/gr_mesh.v --utilisation 0.2 --density 0.28 --report reports/mesh.md
	$(VPY) -m gilt_ramp.block sim --verilog tests/cases/gr_mesh.v --utilisation 0.2 --density 0.28 --report reports/mesh.md

die: venv
	@echo "== die: pad ring (sg13g2_io), bond pads, seal ring, gr_core (chains, block, reference designs, routing); core LVS, block LVS, pad connectivity; reports/die.md"
	$(VPY) -m gilt_ramp.die build
	$(VPY) -m gilt_ramp.die lvs
	$(VPY) -m gilt_ramp.die report

die-drc: venv
	@echo "== die-drc: kit run_drc.py --no_density and its antenna deck on the whole die (DIE_MP processes, default min(3, cores))"
	$(VPY) -m gilt_ramp.die drc $(if $(DIE_MP),--mp $(DIE_MP),)
	$(VPY) -m gilt_ramp.die report

die2: venv
	@echo "== die2: the adder die gr_die2 (gilt_ramp/dies.py, the same flow): the retractile adder with its pads, clocks on analog pads; adder and core LVS, pad connectivity; reports/die2.md, its section of docs/bringup.md"
	$(VPY) -m gilt_ramp.die --die gr_die2 build
	$(VPY) -m gilt_ramp.die --die gr_die2 lvs
	$(VPY) -m gilt_ramp.die --die gr_die2 report
	$(VPY) -m gilt_ramp.die --die gr_die2 bringup

die2-drc: venv
	@echo "== die2-drc: kit run_drc.py --no_density and its antenna deck on the whole adder die (DIE_MP processes, default min(3, cores))"
	$(VPY) -m gilt_ramp.die --die gr_die2 drc $(if $(DIE_MP),--mp $(DIE_MP),)
	$(VPY) -m gilt_ramp.die --die gr_die2 report

antenna: venv
	@echo "== antenna: the kit's antenna deck on every cell between taps, the abutment array, gr_chain8 and gr_block (reports/antenna.md; the die: make die-drc)"
	$(VPY) -m gilt_ramp.antenna

montecarlo: venv
	@echo "== montecarlo: extracted chain, kit statistical + mismatch models, 200 samples at tt/27 C and ss/125 C (reports/montecarlo.md, build/pictures/montecarlo.png)"
	$(VPY) -m gilt_ramp.montecarlo --samples 200 --plan tt:27 ss:125 --report --jobs $(JOBS)

adder: venv
	@echo "== adder: gr_adder4 and gr_adder8 layouts (kit DRC, antenna, both LVS), all 512 adds on the extracted layout at -40/27/125 C (tt), energy vs ramp time (4 and 8 bits, boundaries a and b, estimate, static sg13g2 adders), reports/adder.md"
	$(VPY) -m gilt_ramp.adder layout --bits 4
	$(VPY) -m gilt_ramp.adder layout --bits 8
	$(VPY) -m gilt_ramp.reference build --design adder4 --design adder8
	$(VPY) -m gilt_ramp.reference drc --design adder4 --design adder8
	$(VPY) -m gilt_ramp.reference lvs --design adder4 --design adder8
	$(VPY) -m gilt_ramp.reference pex --design adder4 --design adder8
	$(VPY) -m gilt_ramp.adder sweep --temps 27 125 -40 --jobs $(JOBS)
	$(VPY) -m gilt_ramp.adder energy --jobs $(JOBS)
	$(VPY) -m gilt_ramp.adder split --jobs $(JOBS)
	$(VPY) -m gilt_ramp.adder_report

adder-150: venv
	@echo "== adder-150: all 512 adds on the extracted gr_adder4 at 150 C (tt)"
	$(VPY) -m gilt_ramp.adder sweep --temps 150 --jobs $(JOBS)
	$(VPY) -m gilt_ramp.adder_report

clean:
	@echo "== clean: everything under build/ but the venv"
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +
