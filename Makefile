PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/tsuba*.toml))
WAKE_RUN := build/signoff/tsuba.sim.wake/spec/wake
MODEL_RUN := build/signoff/tsuba.sim.model/spec/model
NOISE_RUN := build/signoff/tsuba.sim.noise/spec/noise
PSRR_RUN := build/signoff/tsuba.sim.psrr/spec/psrr
CROSSED := $(shell awk '/^name/ {gsub(/name = |"/, ""); printf "%s%s", sep, $$0; sep = ","}' benches/crossed/corners.toml)

.PHONY: deps wake loop model noise floor test unit signoff pending blocks sweeps crosscheck offset300 wake-mismatch recover-mismatch overload supply-table crossed clean layout layout-png

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# wake-up at the typical corner in both modes, with their plots
wake: deps layout
	$(SIGNOFF) sim signoff/tsuba.toml wake --corner tt -j 2
	$(PYTHON) scripts/plot_wake.py $(WAKE_RUN)/tt_fast_mode_1/wake.txt doc/wake_tt_fast.png
	$(PYTHON) scripts/plot_wake.py $(WAKE_RUN)/tt_fast_mode_0/wake.txt doc/wake_tt_low.png \
		--title "tsuba low-power wake-up, typical corner, extracted core"

# outer-loop return ratio at the typical corner, fast mode, with its plot
loop: deps layout
	$(SIGNOFF) sim signoff/tsuba.toml loop_outer --corner tt --at fast_mode=1
	$(PYTHON) scripts/plot_loop.py build/signoff/tsuba.sim.loop_outer/spec/loop_outer/tt_fast_mode_1.0 doc/loop_outer_tt_fast.png

# the model at every corner, and its THD over the corners beside the transistors at tt; the status
# of the corner run is kept, so a missed model_wake fails the target after the plot is written
model: deps layout
	$(SIGNOFF) sim signoff/tsuba.toml model --corner tt,slow_cold,fast_hot -j 3; echo $$? > build/model.status
	$(SIGNOFF) sim signoff/tsuba.toml thd --corner tt
	$(PYTHON) scripts/plot_thd.py $(MODEL_RUN) build/signoff/tsuba.sim.thd/spec/thd/tt/post.log doc/thd_corners.png
	@exit $$(cat build/model.status)

# output noise and supply rejection at the typical corner, both modes, with their plots
noise: deps layout
	$(SIGNOFF) sim signoff/tsuba.toml noise --corner tt --at fast_mode=0,1 -j 2
	$(SIGNOFF) sim signoff/tsuba.toml psrr --corner tt --at fast_mode=0,1 -j 2
	$(PYTHON) scripts/plot_noise.py noise $(NOISE_RUN)/tt_fast_mode_0.0/noise.txt $(NOISE_RUN)/tt_fast_mode_1.0/noise.txt doc/noise_tt.png
	$(PYTHON) scripts/plot_noise.py psrr $(PSRR_RUN)/tt_fast_mode_0.0/psrr.txt $(PSRR_RUN)/tt_fast_mode_1.0/psrr.txt doc/psrr_tt.png

# the floor on mpu while the stage sinks 1 mA, on the schematic, where the amp's nodes are named
floor:
	$(SIGNOFF) sim benches/blocks/core.toml core_floor --corner tt,slow_cold,fast_hot --at fast_mode=0,1 -j 6

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config -j 8 || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# every block testbench at the typical corner
blocks:
	@for config in benches/blocks/*.toml; do \
		benches=$$(awk '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name/ {gsub(/name = |"/, ""); print; bench = 0}' $$config); \
		$(SIGNOFF) sim $$config $$benches --corner tt || exit 1; \
	done

# longer runs, recorded in doc/sweeps.md
sweeps: crosscheck offset300 wake-mismatch recover-mismatch overload supply-table crossed

crosscheck: layout
	$(SIGNOFF) sim signoff/tsuba.toml step --corner tt --at fast_mode=0,1

offset300: deps layout
	$(SIGNOFF) sim signoff/tsuba.toml offset --corner tt --samples 300
	$(PYTHON) scripts/offset_sigma.py build/signoff/tsuba.sim.offset/spec/offset

# fast mode only: signoff sim judges every row of a bench at the mode that --at forces
wake-mismatch: layout
	$(SIGNOFF) sim signoff/tsuba.toml wake wake_low --corner tt --samples 20

# the drive bound's hold with the input at 0 V, where the clamp has the least to spare
recover-mismatch: layout
	$(SIGNOFF) sim signoff/tsuba.toml recover --corner slow_cold --samples 10 --at fast_mode=1 --at vdd=4.5,5.5 -j 4

overload: layout
	$(SIGNOFF) sim signoff/tsuba.toml overload --corner tt,slow_cold,fast_hot --at fast_mode=0,1

# the shortest testbench of each block at the crossed corners of benches/crossed/corners.toml;
# every run goes ahead and the target fails if any of them missed a row or failed
crossed: layout
	@status=0; \
	$(SIGNOFF) sim benches/crossed/bias.toml bias_wake bias_op --corner $(CROSSED) -j 8 || status=1; \
	$(SIGNOFF) sim benches/crossed/ota.toml ota_ac --corner $(CROSSED) -j 8 || status=1; \
	$(SIGNOFF) sim benches/crossed/amp.toml amp_ac --corner $(CROSSED) -j 8 || status=1; \
	$(SIGNOFF) sim benches/crossed/tsuba_core.toml core_loop --corner $(CROSSED) -j 8 || status=1; \
	$(SIGNOFF) sim benches/crossed/tsuba.toml wake start iq_ratio loop_inner loop_outer --corner $(CROSSED) -j 8 || status=1; \
	exit $$status

# supply current of each block at tt (schematic), and of the whole buffer at every corner;
# the status of the corner run is ignored because signoff sim judges the tt-only supply rows
# at the corners it is asked for, and the figures are read from each run's log instead
supply-table: layout
	$(SIGNOFF) sim signoff/tsuba.toml supply_blocks --corner tt --schematic --at fast_mode=0,1
	-$(SIGNOFF) sim signoff/tsuba.toml supply --corner tt,slow_cold,fast_hot
	@for run in build/signoff/tsuba.sim.supply/spec/supply/*; do \
		grep -H "^idd_ua" $$run/run.log || exit 1; \
	done

clean:
	rm -rf build

# tsuba_core drawn from its script, into build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/tsuba_core.gds build/layout/tsuba_core.spice

# picture of the drawn core for the documents
layout-png: layout
	$(PYTHON) scripts/plot_layout.py build/layout/tsuba_core.gds doc/tsuba_core_layout.png

build/layout/tsuba_core.gds: layout/tsuba_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/tsuba_core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# the netlist that the rows simulate, extracted and with its parallel units merged
build/layout/tsuba_core.spice: build/layout/tsuba_core.gds layout/extract.tcl scripts/merge_devices.py
	cd build/layout && rm -f tsuba_core_units.spice tsuba_core.spice && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/extract.tcl > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	@grep -q '^.subckt tsuba_core drive amp_out pu_gate out' build/layout/tsuba_core_units.spice || { echo "error: the extracted core lacks the schematic's port order"; tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) scripts/merge_devices.py build/layout/tsuba_core_units.spice $@
