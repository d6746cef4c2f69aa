# -----------------------------------------------------------------------------
# Makefile  Ankor characterisation, tables and tests
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := top_tran top_tc top_mc top_psrr top_loop top_noise top_start top_codes model_iout top_icomp top_iiso
CORNER  ?= tt
CELLS   := amp pnp_array rnet
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all characterise gmid layout plots datasheet crossings mismatch model-sweep trim-target itrim-target trim-plots test pytest signoff clean

all: characterise

# Characterisation at one corner, tt by default
characterise:
	signoff sim signoff/ankor.toml $(BENCHES) --corner $(CORNER)
	@cat $$(ls -td build/signoff/ankor.sim.*/spec/table.md | head -n 1)

# gm/ID tables of the 5 V devices
gmid:
	$(PYTHON) gmid/sweep.py 2

# Records outside CI: crossings of the ranges, long mismatch run at tt
crossings: layout
	$(PYTHON) records/crossings.py 4

mismatch: layout
	$(PYTHON) records/mismatch.py 300

# Error model: bench trim at every corner and on its samples, then 10,000
# dice at each corner through the same trim search on the model, from 300
# block samples at that corner
model-sweep: layout
	$(PYTHON) records/model_sweep.py 10000 300

# Trim target from the model's nominal tt curve, into ankor/trim_target.json
trim-target: layout
	$(PYTHON) records/trim_target.py

# Current trim target from the model's nominal tt curve, into ankor/itrim_target.json
itrim-target: layout
	$(PYTHON) records/itrim_target.py

# Trim, code and ramp curves from the last signoff run of ankor.toml
trim-plots:
	$(PYTHON) records/trim_plots.py

# Drawn core, GDS into build/gds
# Magic exits 0 even when a script stops half way, so the GDS is checked.
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || { tail -n 20 build/gds/$*.log; echo "no GDS from $<" >&2; exit 1; }

# Pictures for the documents: the drawn cells and the slowest start-up
plots: layout
	$(PYTHON_EXE) layout/plot.py $(CELLS)
	$(PYTHON) records/startup_plot.py ss_cold

# Datasheet curves at tt, ss_cold and ff_hot, from fresh runs of the top
# benches and the model, with the mismatch records beside them
datasheet: layout mismatch model-sweep
	$(PYTHON) records/datasheet.py

# Tests and sign-off
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
