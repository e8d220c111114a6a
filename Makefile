# ------------------------------------------------------------------------------
# Makefile  bilby-range: main job, tests, layout and records
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
DRAWN   := ota mdac cmp stage mdac_bsw

.PHONY: all conv test deps layout extracted pytest signoff logic flow conv-hand crossings records model-records clean

# ---- main job ------------------------------------------------------------------
# the whole converter at typical through signoff's runner, with its table
all: conv

conv: deps layout
	signoff sim signoff/adc.toml conv --corner tt

# ---- tests -----------------------------------------------------------------------
test: deps layout extracted pytest signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt

layout:
	$(PYTHON) layout/core.py build/layout

# Magic's extraction of the drawn cells, parallel fingers merged (the converter on the extraction)
extracted: layout
	signoff extract signoff/core.toml $(DRAWN)
	$(PYTHON) layout/merge.py --source build/extracted --target build/merged $(DRAWN)

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, the converter's last; wall time after each
signoff:
	@set -e; for c in $(filter-out signoff/adc.toml,$(CONFIGS)) signoff/adc.toml; do \
	  start=$$(date +%s); status=0; \
	  signoff run $$c || status=$$?; \
	  echo "signoff run $$c: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# ---- single benches --------------------------------------------------------------
logic:
	signoff sim signoff/adc.toml logic --corner tt

flow:
	signoff sim signoff/adc.toml flow --corner tt

# the whole converter outside signoff with the kit's .lib (CORNER=tt|ss_hot|ss_cold|ff_cold)
conv-hand:
	$(PYTHON) benches/conv.py --hand $(CORNER)

# ---- records outside CI, written to doc/ -----------------------------------------
crossings: deps layout
	$(PYTHON) benches/runs.py crossings

records: deps layout
	$(PYTHON) benches/runs.py records

# the model's code density, frequency sweep and over-range at the four corners, doc/model-records.md
model-records: deps layout
	$(PYTHON) benches/model_records.py

clean:
	rm -rf build spec
