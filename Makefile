PYTHON ?= python3
CONFIG := signoff/waitwin.toml
CORES ?= $(shell nproc)

.PHONY: all rtl tables tables-check test layout extracted layout-image signoff demo plots crossed clean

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

# whole converter at tt, logic in Icarus, eight levels a channel; codes are printed as they come
demo: rtl extracted
	$(PYTHON) -m waitwin.demo

# the datasheet's plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# each block's shortest bench at the crossed corners, outside sign-off; logs in build/crossed
CROSSED_CORNERS := ss_hot_high_supply,ff_hot_low_supply,ff_cold,ss_passives_low,ff_passives_high
crossed: rtl extracted
	mkdir -p build/crossed
	status=0; \
	for bench in skew skew_trimmed comparator_drift device_stress converter; do \
		signoff sim offline/crossed.toml $$bench --corner $(CROSSED_CORNERS) --samples 0 -j $(CORES) \
			> build/crossed/$$bench.log 2>&1 || status=1; \
		cat build/crossed/$$bench.log; \
	done; \
	exit $$status

clean:
	rm -rf build
