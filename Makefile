# macsig build and checks

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator check pending blocks clean

BLOCK_BENCHES := strobe comparator clockgen cosine_loop
BLOCK_CORNERS := tt ss_cold ff_hot ss_cold_low_rc ss_hot_high_rc ff_cold_low_rc ff_hot_high_rc
JOBS ?= $(shell nproc)

all: modulator

# Run the whole modulator at the typical corner and print its ones density
modulator:
	signoff sim signoff/macsig.toml modulator --corner tt

# Test the project's own measurements, run sign-off whole on every configuration, then list what is open
check:
	@status=0; \
	echo "== tests"; /usr/bin/python3 -m pytest -v tests || status=1; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the block benches at the corners and the crossings, one ngspice a core
blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(BLOCK_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/blocks.toml $$0 --corner $$1 --out build/blocks/$$0.$$1 | head -n 1'

clean:
	rm -rf build
