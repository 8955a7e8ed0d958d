# keelmix

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

.PHONY: setup test unit signoff configs sim blocks cases clean gds extracted png

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the configurations that signoff runs, one a line
configs:
	@printf '%s\n' $(CONFIGS)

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

# drawn core: GDS from the layout script, then the extracted netlist with its fingers merged
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/lo_mix_core.py -rd out=build/gds/lo_mix_core.gds

extracted: gds
	signoff extract -D merged= signoff/lo_mix_core.toml lo_mix_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lo_mix_core.spice build/extracted/lo_mix_core.merged.spice

# picture of the core for the documents, committed
png: gds
	$(KLAYOUT) -r layout/picture.py -rd gds=build/gds/lo_mix_core.gds -rd png=doc/lo_mix_core.png

clean:
	rm -rf build
