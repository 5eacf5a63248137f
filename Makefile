# ==============================================================================
# Makefile                     Benches, tests and sign-off of Sulmo-Clock
# ==============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop osc divider test plots pending clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Closed loop at the typical corner, printing its figures
loop: setup
	signoff sim signoff/sulmo.toml loop --corner tt

osc divider: setup
	signoff sim signoff/sulmo.toml $@ --corner tt

# Unit tests, then every configuration whole; SIGNOFF FAIL fails the target
test: setup
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# Datasheet plots from the last whole sign-off run (generated, committed)
plots:
	$(PYTHON) -m sulmo.plots build/signoff/sulmo/spec

pending:
	@cat signoff/pending

clean:
	rm -rf build
