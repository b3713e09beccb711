PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/pdm_integrator.gds
CROSSINGS := sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ff_hot_low,ss_cold_high,ss_cold_passive_fast,ff_hot_passive_slow
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim test unit model layout rules signoff pending plots crossings clean

sim: $(GDS)
	signoff sim signoff/pdm.toml zero --corner tt --samples 0

test: unit rules signoff pending

unit:
	$(PYTHON) -m pytest -q tests

model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/check.vvp model/pdm_modulator.sv model/pdm_modulator_check.sv
	vvp -n build/model/check.vvp +params=tests/cases/model_tt.params

layout: $(GDS)

$(GDS): layout/pdm_integrator.py cells/pdm_integrator.spice
	mkdir -p $(dir $@)
	klayout -zz -r layout/pdm_integrator.py -rd out=$@

rules: $(GDS)
	$(PYTHON) scripts/layout_rules.py latchup $(GDS)
	$(PYTHON) scripts/layout_rules.py spacing $(GDS)

signoff: $(GDS)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

plots: $(GDS)
	$(PYTHON) scripts/plots.py build/signoff/pdm doc/plots
	klayout -zz -r layout/snapshot.py -rd gds=$(GDS) -rd png=doc/plots/integrator_layout.png

crossings: $(GDS)
	signoff sim benches/crossings.toml compander integrator window output_comparator amplifier zero steps \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

clean:
	rm -rf build
