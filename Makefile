# Retention LDO

JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test measure signoff pending plots blocks crossings mismatch burst trims layout layout-plot clean

# whole regulator at tt: start-up, a 10 uA to 1 mA step and its release
sim: layout
	signoff sim signoff/ldo.toml step --corner tt
	tclsh scripts/plot_step.tcl build/signoff/ldo.sim.step/spec/step/tt build/step.png
	@echo "plot written to build/step.png"

# measurement tests, then every sign-off configuration, then the open items
test: measure signoff pending

measure:
	tclsh tests/run_tests.tcl

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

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

# committed plots, remade from a fresh step run
plots: sim
	cp build/step.png doc/step.png

clean:
	rm -rf build

# block benches with the blocks' own budgets, outside CI
blocks:
	signoff run benches/blocks.toml

# each block's shortest bench at the crossings, outside CI, about 1.6 core-hours (JOBS runs at once)
# The page is written even when rows are missed, and the run's status is kept.
crossings:
	signoff run benches/crossings.toml -j $(JOBS); status=$$?; \
	tclsh scripts/crossings_doc.tcl "signoff run benches/crossings.toml -j $(JOBS)" build/signoff/crossings || exit $$?; \
	exit $$status

# mismatch samples of the trimmed error and the step, outside CI
mismatch:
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
