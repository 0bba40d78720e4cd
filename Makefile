# Retention LDO

JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test measure signoff pending plots blocks crossings mismatch burst trims ramps layout layout-plot flow trimdec-netlist clean

# whole regulator at tt: start-up, a 10 uA to 1 mA step and its release
sim: layout
	signoff sim signoff/ldo.toml step --corner tt
	tclsh scripts/plot_step.tcl build/signoff/ldo.sim.step/spec/step/tt build/step.png
	@echo "plot written to build/step.png"

# measurement tests, then every sign-off configuration, then the open items
test: measure signoff pending

measure:
	tclsh tests/run_tests.tcl

# The drawn core's configuration runs beside the regulator's, with its log shown once it ends.
signoff: layout
	@mkdir -p build
	@for config in $(filter-out signoff/ldo.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/$$name.signoff.log"; \
	  ( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & \
	done; \
	echo "signoff run signoff/ldo.toml"; \
	signoff run signoff/ldo.toml; status=$$?; \
	wait; \
	for config in $(filter-out signoff/ldo.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat build/$$name.signoff.log; \
	  other=$$(cat build/$$name.signoff.status 2>/dev/null || echo 1); \
	  if [ "$$other" -ne 0 ] && [ "$$status" -eq 0 ]; then status=$$other; fi; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# drawn core, from the kit's device generators
layout: build/layout/ldo_core.gds

build/layout/ldo_core.gds: layout/ldo_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_core.tcl

# committed picture of the drawn core
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/ldo_core.gds doc/ldo_core_layout.png

# committed plots, remade from fresh runs at tt
plots: sim
	cp build/step.png doc/step.png
	signoff sim signoff/ldo.toml psrr --corner tt
	signoff sim signoff/ldo.toml startup --corner tt
	signoff sim signoff/ldo.toml loop --corner tt
	signoff sim signoff/ldo.toml burst --corner tt
	tclsh scripts/plot_burst.tcl build/signoff/ldo.sim.burst/spec/burst/tt_cout_0.8u doc/burst.png
	tclsh scripts/plot_curves.tcl psrr build/signoff/ldo.sim.psrr/spec/psrr/tt_vdd_1.8 doc/psrr.png
	tclsh scripts/plot_curves.tcl startup build/signoff/ldo.sim.startup/spec/startup/tt doc/startup.png
	tclsh scripts/plot_curves.tcl loop build/signoff/ldo.sim.loop/spec/loop/tt_iload_1e-05 \
	  build/signoff/ldo.sim.loop/spec/loop/tt_iload_0.001 doc/loop.png

# trim decoder through the OpenROAD flow, with its timing, routing and gate-level checks
flow:
	tclsh flow/flow.tcl

# regenerate the decoder's transistor netlist from the last routed netlist in build/flow
trimdec-netlist:
	tclsh flow/netlist_spice.tcl build/flow/results/sky130hd/ldo_trimdec/base/6_final.v ip/ldo_trimdec.spice

clean:
	rm -rf build

# block benches with the blocks' own budgets, outside CI
blocks:
	signoff run benches/blocks.toml

# each block's shortest bench at the crossings, outside CI, 7.3 min with JOBS=7 on 8 cores
# The page is written even when rows are missed, and the run's status is kept.
crossings:
	signoff run benches/crossings.toml -j $(JOBS); status=$$?; \
	tclsh scripts/crossings_doc.tcl "signoff run benches/crossings.toml -j $(JOBS)" build/signoff/crossings || exit $$?; \
	exit $$status

# mismatch samples of the trimmed error and the step at tt, and of the detector at ss_cold and ff_hot, outside CI
mismatch: layout
	signoff run benches/mismatch.toml

# model records at tt, written to doc/model_records.rst whether or not their rows are met
burst: layout
	signoff sim benches/records.toml burst --corner tt; status=$$?; \
	tclsh scripts/model_records.tcl doc/model_records.rst || exit $$?; \
	exit $$status

trims: layout
	signoff sim benches/records.toml trims --corner tt; status=$$?; \
	tclsh scripts/model_records.tcl doc/model_records.rst || exit $$?; \
	exit $$status

# 30 ms and 100 ms supply ramps at ss_cold, each with a maximum step of a 500th of the ramp and with 5 us, outside CI
# Each run is timed on its own, so they run one at a time, about 4 min in all.
RAMP_CASES := 30m:60u 30m:5u 100m:200u 100m:5u

ramps: layout
	@mkdir -p build/ramps
	@for case in $(RAMP_CASES); do \
	  tramp=$${case%%:*}; tmax=$${case##*:}; start=$$(date +%s); \
	  signoff sim signoff/ldo.toml ramps --corner ss_cold --at tramp=$$tramp --at tmax=$$tmax --out build/ramps/$${tramp}_$$tmax || exit $$?; \
	  echo $$(( $$(date +%s) - start )) > build/ramps/$${tramp}_$$tmax.seconds; \
	done
	tclsh scripts/ramps.tcl build/ramps 30m 60u build/ramps 100m 200u
