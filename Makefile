# macsig build and checks

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator check signoff pending blocks clean

all: modulator

# Run the whole modulator at the typical corner and print its ones density
modulator:
	signoff sim signoff/macsig.toml modulator --corner tt

# Run sign-off whole on every configuration, then list what is open
check: signoff pending

signoff:
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
