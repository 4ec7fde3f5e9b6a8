# wacringadc: simulation and checks

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/wacringadc*.toml)
VIN ?= 0.05
CORNER ?= tt

.PHONY: sim test check signoff layout

# the converter at one corner and one DC input: density and VCO ratio
sim:
	signoff sim signoff/wacringadc.toml adc_dc --corner $(CORNER) --at vin=$(VIN)

test:
	$(PYTHON) -m pytest -q

# the VCO core's GDS, drawn at the sizes in circuits/vco.spice
layout:
	$${PYTHON_EXE:-python3} layout/vco.py vco

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/scratch_*) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

check: test layout signoff

# Review runs and crossings, outside CI; their results are kept in doc/
REVIEW := signoff sim review/review.toml
CROSSINGS := vco_start trim vco_loop v2i_dc divider_tb quantizer_tb cp_dc

.PHONY: review-d3 review-d4 review-r5 review-r7 crossings

# the converter at ff_hot one code above and one below the search's result
review-d3:
	mkdir -p build/review
	$(REVIEW) adc_sine_code --corner ff_hot --samples 0 --at code_offset=-1,1 2>&1 | tee build/review/d3.log

# EN rising 0, 2.5, 5 and 7.5 ns after a clock edge
review-d4:
	mkdir -p build/review
	$(REVIEW) adc_sine_phase --corner tt --samples 0 --at en_phase=11n,13.5n,16n,18.5n 2>&1 | tee build/review/d4.log

# path noise with the linear VCO's summing node
review-r5:
	mkdir -p build/review
	for corner in tt ff_hot; do $(REVIEW) noise_path --corner $$corner; done 2>&1 | tee build/review/r5.log

# both halves of the replica's load at the low level
review-r7:
	mkdir -p build/review
	for corner in ss_cold ff_hot; do $(REVIEW) replica_dc --corner $$corner --schematic; done 2>&1 | tee build/review/r7.log

crossings:
	mkdir -p build/review
	for bench in $(CROSSINGS); do signoff sim review/crossings.toml $$bench --samples 0; done 2>&1 | tee build/review/crossings.log
