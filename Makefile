# macsig build and checks

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator model model-sweeps logic flow check pending blocks crossings drive-shapes layout extract plots transistor-sndr loop-fit dac-seeds dac-contributions dac-floor dac-blocks drift clean

LAYOUT_CELLS := int1_rin int1_ota int1_array
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCK_BENCHES := strobe comparator clockgen cosine_loop
BLOCK_CORNERS := tt ss_cold ff_hot ss_cold_low_rc ss_hot_high_rc ff_cold_low_rc ff_hot_high_rc
JOBS ?= $(shell nproc)
# Sign-off runs at most four simulations at once: with eight side by side on this machine's eight cores a
# dac run took 74 s of CPU in CI, against about 59 s with three at once, and CI went over its CPU budget.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); if [ $$n -gt 4 ]; then echo 4; else echo $$n; fi)
comma := ,
space := $(subst ,, )

all: modulator

# Run the whole modulator at the typical corner and print its ones density
modulator: extract
	signoff sim signoff/macsig.toml modulator --corner tt

# Run the model bench at the typical corner: block runs, then the model and its SNDR
model: extract
	signoff sim signoff/macsig.toml model --corner tt

# Run the whole modulator at tt on a -6 dBFS sine for 4096 clocks, then the model on the same tone
# The transient takes about three CPU-hours, so it is not part of CI.
LONG_CLOCKS ?= 4096
transistor-sndr: extract
	signoff sim benches/blocks.toml modulator_sine --corner tt --at clocks=$(LONG_CLOCKS) --out build/long/n$(LONG_CLOCKS)
	signoff sim signoff/macsig.toml model --corner tt --out build/long/model
	/usr/bin/python3 tools/transistor_sndr.py build/long/n$(LONG_CLOCKS)/spec/modulator_sine/tt_clocks_$(LONG_CLOCKS).0/bits.txt \
	  build/long/model/spec/model/tt --out build/long/compare

# Record the whole modulator's loop nodes for 1024 clocks at tt and fit the first integrator's
# update from clock to clock (outside CI, about 45 CPU-minutes)
loop-fit: extract
	signoff sim benches/blocks.toml modulator_loop --corner tt --out build/loop/run
	/usr/bin/python3 tools/loop_fit.py build/loop/run/spec/modulator_loop/tt/waves.txt

# Sweep the model at the typical corner's block parameters, then plot the sweeps
# The plots need matplotlib for /usr/bin/python3 (Debian's python3-matplotlib).
model-sweeps: extract
	signoff sim signoff/macsig.toml model --corner tt --out build/sweeps/run
	/usr/bin/python3 tools/model_sweeps.py build/sweeps/run/spec/model/tt doc/sweeps --work build/sweeps/work --jobs $(JOBS)
	/usr/bin/python3 doc/plot_model.py doc/sweeps

# Run the test-mode logic's testbench and reset test in Icarus
logic:
	bash tools/logic_bench.sh

# Take the test-mode logic through the stock OpenROAD flow and print its figures
flow:
	bash flow/run.sh

# Test the project's own measurements, run sign-off whole on every configuration, then list what is open
check: extract
	@status=0; \
	echo "== tests"; /usr/bin/python3 -m pytest -v tests || status=1; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Run the whole modulator at the four crossings, then at typical with three mismatch seeds
# A missed crossing row stops neither run, because both sets of figures are recorded.
crossings: extract
	-signoff sim benches/blocks.toml modulator --corner $(subst $(space),$(comma),$(filter-out tt ss_cold ff_hot,$(BLOCK_CORNERS))) --samples 0 -j $(JOBS) --out build/crossings/corners
	-signoff sim benches/blocks.toml modulator --corner tt --samples 3 -j $(JOBS) --out build/crossings/seeds

# Read m on the nominal part at tt with the input moved by up to 1 mV: the spread of one part's reading
dac-floor: extract
	signoff sim benches/blocks.toml dac --corner tt --at input_offset=-1e-3,-6e-4,-2e-4,0,2e-4,6e-4,1e-3 -j $(JOBS) --out build/dac_floor

# Draw seeds of the dac bench at tt (CI's first DAC_BLOCK_SEEDS), then run each with the mismatch in one
# block only (tools/dac_blocks.py)
DAC_BLOCK_SEEDS ?= 10
DAC_FLOOR ?= 0.011
dac-blocks: extract
	signoff sim signoff/macsig.toml dac --corner tt --samples $(DAC_BLOCK_SEEDS) -j $(JOBS) --out build/dac_blocks/draw
	/usr/bin/python3 tools/dac_blocks.py build/dac_blocks/draw build/dac_blocks/runs --jobs $(JOBS) --seeds $(DAC_BLOCK_SEEDS) --floor $(DAC_FLOOR)

# Full scale's drift with temperature at each process and its passives, at the code held from 27 C
drift: extract
	signoff sim benches/blocks.toml integrators_ac --corner tt,ss_cold,ff_hot --at temp=-40,27,105 -j $(JOBS) --out build/drift

# Draw the dac bench's 30 mismatch seeds at the slow and fast corners (CI draws them at tt)
dac-seeds: extract
	signoff sim signoff/macsig.toml dac --corner ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/dac_seeds

# Shift each device of the modulator by its mismatch in turn and tabulate the change of the
# first DAC's half-period mismatch (about 550 runs of the dac bench, several CPU-hours)
CONTRIBUTION_CORNER ?= tt
dac-contributions: extract
	CONTRIBUTION_JOBS=$(JOBS) signoff sim benches/blocks.toml dac_contributions --corner $(CONTRIBUTION_CORNER) \
	  --out build/dac_contributions/$(CONTRIBUTION_CORNER)

# Record the cosine and the steering at each corner and reduce them to the linearity bench's sources
drive-shapes: extract
	signoff sim benches/blocks.toml drive_record --corner tt,ss_cold,ff_hot -j 3 --out build/drive
	@mkdir -p build/drive_shapes
	@for corner in tt ss_cold ff_hot; do \
	  python3 tools/drive_shapes.py $$corner build/drive/spec/drive_record/$$corner/waves.txt >build/drive_shapes/$$corner.spice || exit 1; \
	  echo "wrote build/drive_shapes/$$corner.spice"; \
	done

# Draw the first integrator's leaves in Magic into build/layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	@mkdir -p build/layout
	@echo "== magic $<"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -n 30 build/layout/$*.log; exit 1; }
	@test -f $@ || { echo "no GDS written by $<"; tail -n 30 build/layout/$*.log; exit 1; }

# Extract the drawn leaves and merge each device's fingers, which the benches simulate
# Magic writes every finger as a device of its own, which doubled the modulator's CPU time.
extract: layout
	signoff extract layout/extract.toml
	@for cell in $(LAYOUT_CELLS); do python3 tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# Picture the drawn leaves side by side for the documents
PYTHON_EXE ?= python3
plots: layout
	$(PYTHON_EXE) doc/plot_layout.py
	/usr/bin/python3 doc/plot_model.py doc/sweeps
	/usr/bin/python3 doc/plot_cosine.py
	test -f build/flow/results/sky130hd/testmode/base/6_final.gds || bash flow/run.sh >/dev/null
	$(PYTHON_EXE) doc/plot_testmode.py

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the block benches at the corners and the crossings, one ngspice a core
blocks: extract
	@for bench in $(BLOCK_BENCHES); do for corner in $(BLOCK_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/blocks.toml $$0 --corner $$1 --out build/blocks/$$0.$$1 | head -n 1'

clean:
	rm -rf build
