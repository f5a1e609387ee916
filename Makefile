# Fujrel monitor

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.deps

.PHONY: all cycle check test signoff tables blocks stack-ac cf-sweep clean

all: cycle

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# Whole monitor through the power cycle at typical, with its plot
cycle: $(STAMP)
	signoff sim signoff/fujrel.toml cycle --corner tt
	$(PYTHON) scripts/plot_cycle.py build/signoff/fujrel.sim.cycle/spec/cycle/tt/cycle.txt doc/cycle_tt.png

check: test signoff

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

tables: $(STAMP)
	$(PYTHON) scripts/gmid_tables.py
	$(PYTHON) scripts/delay_tables.py

# Stack AC response, loop closed and M3's gate held, and the phase margin over Cf
stack-ac: $(STAMP)
	signoff sim benches/blocks.toml stack_ac --corner $(CORNER)

cf-sweep: $(STAMP)
	$(PYTHON) scripts/cf_sweep.py

clean:
	rm -rf build

# Block benches at one corner, outside CI
CORNER ?= tt
BLOCK_BENCHES := divider_taps divider_ramp schmitt_levels schmitt_powerup bias_start delay_release bias_steps
blocks:
	@for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks.toml $$bench --corner $(CORNER) || exit 1; done
