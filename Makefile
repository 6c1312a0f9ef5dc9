PYTHON ?= python3
CONFIG := signoff/waitwin.toml
CORES ?= $(shell nproc)

.PHONY: all rtl tables tables-check test layout extracted layout-image signoff demo crossed clean

all: rtl

rtl:
	$(MAKE) -C rtl

tables:
	$(MAKE) -C tables PYTHON=$(PYTHON)

tables-check:
	$(MAKE) -C tables check PYTHON=$(PYTHON)

layout:
	$(PYTHON) layout/cdac_array.py

# Magic's extraction of the drawn array, and the same with its parallel units merged, which
# every bench of signoff/waitwin.toml simulates
extracted: layout
	signoff extract signoff/cdac_array.toml cdac_array
	$(PYTHON) layout/merge_extracted.py build/extracted/cdac_array.spice build/extracted/cdac_array_merged.spice

layout-image: layout
	klayout -zz -r layout/cdac_array_png.py -rd gds=build/layout/cdac_array.gds -rd png=doc/cdac_array.png

test: rtl
	$(PYTHON) -m pytest -q

signoff: rtl extracted
	signoff run $(CONFIG) -j $(CORES)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# whole converter at tt with gate-level logic on eight levels a channel
demo: rtl extracted
	signoff sim $(CONFIG) converter_gates --corner tt
	$(PYTHON) -m waitwin.measure converter --vdd 1.8 \
		build/signoff/waitwin.sim.converter_gates/spec/converter_gates/tt/converter_gates.txt

# each block's shortest bench at the crossed corners, outside sign-off; logs in build/crossed
CROSSED_CORNERS := ss_hot_high_supply,ff_hot_low_supply,ff_cold,ss_passives_low,ff_passives_high
crossed: rtl extracted
	mkdir -p build/crossed
	status=0; \
	for bench in skew comparator_drift device_stress converter; do \
		signoff sim offline/crossed.toml $$bench --corner $(CROSSED_CORNERS) --samples 0 -j $(CORES) \
			> build/crossed/$$bench.log 2>&1 || status=1; \
		cat build/crossed/$$bench.log; \
	done; \
	exit $$status

clean:
	rm -rf build
