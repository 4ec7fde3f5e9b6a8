# wacringadc: simulation and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/wacringadc*.toml)
VIN ?= 0.05
CORNER ?= tt

.PHONY: sim test check signoff

# the converter at one corner and one DC input: density and VCO ratio
sim:
	signoff sim signoff/wacringadc.toml adc_dc --corner $(CORNER) --at vin=$(VIN)

test:
	$(PYTHON) -m pytest -q

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/scratch_*) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

check: test signoff
