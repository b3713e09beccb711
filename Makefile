PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/pdm_integrator.gds
CROSSINGS := sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ff_hot_low,ss_cold_high,ss_cold_passive_fast,ff_hot_passive_slow
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim test unit model layout rules signoff pending crossings noise_check clean
.PHONY: datasheet sweeps bias source supply temperature transfer startup_slow overload model_sweeps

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

# plots and generated tables of the datasheet, from the sweeps and the signoff run in RUN
datasheet: $(GDS)
	$(PYTHON) scripts/plots.py $(RUN) doc/plots
	$(PYTHON) scripts/datasheet.py $(DATASHEET) $(RUN) doc
	klayout -zz -r layout/snapshot.py -rd gds=$(GDS) -rd png=doc/plots/integrator_layout.png

crossings: $(GDS)
	signoff sim benches/crossings.toml compander integrator window output_comparator amplifier zero steps \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# transistor cross-check of the noise estimate at xcompander.xmvb, outside CI: the estimate's share of
# that device, then the whole modulator without and with its seeded drain current noise
NOISE_CHECK := build/noise_check
NOISE_SCALE ?= 1

noise_check: $(GDS)
	signoff sim benches/noise_check.toml noise_device --corner tt --samples 0 --out $(NOISE_CHECK)/estimate
	$(PYTHON) scripts/noise_check.py density $(NOISE_CHECK) > $(NOISE_CHECK)/density.txt
	signoff sim benches/noise_check.toml noise_check --corner tt --samples 0 -j 2 --out $(NOISE_CHECK)/transient \
		--at noise_density=$$(cat $(NOISE_CHECK)/density.txt) \
		--at noise_scale=0,$(NOISE_SCALE)
	$(PYTHON) scripts/noise_check.py compare $(NOISE_CHECK) --scale $(NOISE_SCALE)

# datasheet sweeps, outside CI; each writes its run folders under build/datasheet
DATASHEET := build/datasheet
RUN ?= build/signoff/pdm
CORNERS := ss_cold,tt,ff_hot
JOBS ?= 4
IREF := iref_scale=0.9,1.1
ITUN := itun_scale=0.9,0.95,1.05,1.1
ITUN_EDGE := itun_scale=0.935
SOURCE := rsource=1e12,1e8,3e7,1.5e7,1e7,3e6
SOURCE_LEAST := rsource=2e7
SUPPLY := vdd=1.0,1.08,1.16,1.24,1.32
TEMPERATURE := temp=0,17.5,35,52.5,70
TRANSFER := input_dc=-2e-6,-1.6e-6,-1.2e-6,-0.8e-6,-0.4e-6,0.4e-6,0.8e-6,1.2e-6,1.6e-6,2e-6

# a sweep leaves the specification's ranges on purpose, so signoff sim's verdict on the rows
# is printed and not acted on; scripts/datasheet.py fails on a run that printed no figures
SWEEP = signoff sim benches/datasheet.toml $(1) --corner $(CORNERS) --samples 0 -j $(JOBS) --out $(DATASHEET)/$(2) $(if $(3),--at $(3)) \
	|| echo "signoff sim $(1) $(3): rows outside their limits or failed runs, see $(DATASHEET)/$(2)"

sweeps: bias source supply temperature transfer startup_slow overload model_sweeps

bias: $(GDS)
	$(call SWEEP,zero,iref,$(IREF))
	$(call SWEEP,zero,itun,$(ITUN))
	$(call SWEEP,zero,itun_edge,$(ITUN_EDGE))

source: $(GDS)
	$(call SWEEP,zero,source,$(SOURCE))
	$(call SWEEP,zero steps,source_least,$(SOURCE_LEAST))

supply: $(GDS)
	$(call SWEEP,zero,supply,$(SUPPLY))

temperature: $(GDS)
	$(call SWEEP,zero,temperature,$(TEMPERATURE))

transfer: $(GDS)
	$(call SWEEP,zero,transfer,$(TRANSFER))

startup_slow: $(GDS)
	$(call SWEEP,startup_slow,startup_slow)

overload: $(GDS)
	$(call SWEEP,overload,overload)

# the model's sweeps read the parameter files of the signoff run in RUN
model_sweeps:
	$(PYTHON) scripts/model_sweep.py $(RUN) $(DATASHEET)/model

clean:
	rm -rf build
