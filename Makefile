# keelmix

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

.PHONY: setup test unit signoff sim blocks cases clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one bench at one corner, e.g. make sim BENCH=top CORNER=slow
sim:
	signoff sim signoff/keelmix.toml $(BENCH) --corner $(CORNER)

# block benches that lock no row
BLOCK_BENCHES := hybrid rx_zin mixer_port if_blocks lo_path

blocks:
	@for bench in $(BLOCK_BENCHES); do \
		signoff sim signoff/keelmix.toml $$bench --corner tt,slow,fast || exit 1; \
	done

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
