# bilby-range: 8-bit 25 MS/s pipeline ADC IP on SKY130.
#   make        the main job: the whole converter on transistors at typical, with its table
#   make test   the tests: pytest of the measurement code, then every signoff configuration whole
# Needs: signoff, ngspice, iverilog, the OpenROAD flow ($FLOW_HOME), the kit ($PDK_ROOT), python3
# with numpy, scipy, pytest (.ci/run installs the Python packages).

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all conv test pytest signoff logic flow conv-hand crossings clean

all: conv

# The whole converter at typical through signoff's own runner: prints every figure of the conv
# bench and the table of the rows it bears on (conv_tt, conv, code11, power).
conv:
	signoff sim signoff/adc.toml conv --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the wall time of each run is printed after it.
signoff:
	@set -e; for c in $(filter-out signoff/adc.toml,$(CONFIGS)) signoff/adc.toml; do \
	  start=$$(date +%s); status=0; \
	  signoff run $$c || status=$$?; \
	  echo "signoff run $$c: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

logic:
	signoff sim signoff/adc.toml logic --corner tt

flow:
	signoff sim signoff/adc.toml flow --corner tt

# The whole converter by hand, outside signoff, with the kit's .lib (CORNER=tt|ss_hot|ss_cold|ff_cold)
conv-hand:
	$(PYTHON) benches/conv.py --hand $(CORNER)

# Each block's shortest bench at the specification's crossings, outside CI; writes docs/crossings.md
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build spec
