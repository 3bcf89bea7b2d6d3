# OPVAR build

KITS ?= sky130 ihp
LIB_CELLS ?= inv_2 nand2_1
# Cells characterised by make cells and committed with their records in liberty/cells/KIT
RECORD_CELLS_sky130 ?= nor3_1 xor2_1 mux2i_1 buf_8
RECORD_CELLS_ihp ?= nor3_1 xor2_1 mux2_1 buf_8
# Ring stages whose first cell the timed-path check chains (mux is mux2i_1 on sky130 and mux2_1 on IHP)
TIMED_STAGES ?= inv nand nor xor mux buf
MC_STAGES ?= inv nand nor xor mux buf
MC_LENGTHS ?= 7 19
# Stages whose Monte Carlo make mc-check runs again; the others are checked by
# rendering their decks and recomputing their statistics from results/
MC_SIMULATED ?= inv
CONSISTENCY_STAGES ?= inv nand nor xor mux buf
# Ring kinds whose arcs between test cells are judged at the class bound (10% or 4 ps), and the
# kinds of each kit whose misses of it stand on the unmet list instead of failing the check
CONSISTENCY_CLASS ?= nor xor mux buf
CONSISTENCY_LISTED_sky130 ?=
CONSISTENCY_LISTED_ihp ?= nor buf
CONSISTENCY_LENGTHS ?= 7 19
ARRAY_STAGES ?= inv nand nor xor mux buf
WORKERS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
export OMP_NUM_THREADS := 1
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv lib cells liberty pin-capacitance mc mc-check arrays arrays-check steps bench timed-paths consistency mapping pending check test signoff clean

all: venv lib mc arrays timed-paths consistency mapping pending

# Python environment, remade whenever a pinned version changes
$(VENV)/.done: pyproject.toml constraints.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --constraint constraints.txt pip
	$(PY) -m pip install --quiet --constraint constraints.txt -e .
	touch $@

venv: $(VENV)/.done

# NLDM libraries of the fresh and the committed cells, with the presence and refinement
# rows of every cell merged into the unmet list
lib: venv
	for kit in $(KITS); do \
	  $(PY) -m opvar.nldm --kit $$kit --cells $(LIB_CELLS) --committed liberty/cells/$$kit \
	    --workers $(WORKERS) || exit 1; \
	  $(PY) -m opvar.checks.pending --merge build/lib/$$kit/unmet.rows signoff/pending || exit 1; \
	done

# Characterise the committed cells again and rewrite their records and cell files
cells: venv
	$(foreach kit,$(KITS),$(PY) -m opvar.nldm --kit $(kit) --cells $(RECORD_CELLS_$(kit)) \
	  --record liberty/cells/$(kit) --workers $(WORKERS) &&) true

# Copy the merged libraries into liberty/ for commit
liberty: lib
	for kit in $(KITS); do cp build/lib/$$kit/opvar_$${kit}_tt_*.lib liberty/ || exit 1; done

# Monte Carlo pool, direct and nominal rings, process samples and ring prediction
mc: venv
	for kit in $(KITS); do for stage in $(MC_STAGES); do \
	  $(PY) -m opvar.montecarlo --kit $$kit --stage $$stage --lengths $(MC_LENGTHS) --workers $(WORKERS) || exit 1; \
	done; done

# Run the CI sample again and compare it with results/; render the decks of the
# other stages, compare their keys and recompute their statistics; then hold
# every prediction to its limit and the unmet list
mc-check: venv
	for kit in $(KITS); do for stage in $(MC_STAGES); do \
	  case " $(MC_SIMULATED) " in *" $$stage "*) only= ;; *) only=--render-only ;; esac; \
	  $(PY) -m opvar.montecarlo --kit $$kit --stage $$stage --lengths $(MC_LENGTHS) --workers $(WORKERS) \
	    --check $$only || exit 1; \
	done; done
	for kit in $(KITS); do $(PY) -m opvar.steps --kit $$kit --check-config || exit 1; done
	$(PY) -m opvar.checks.prediction --kits $(KITS) --stages $(MC_STAGES)

# Virtual arrays of every case and length, decomposed into results/KIT/decomposition.csv and .md
arrays: venv
	for kit in $(KITS); do $(PY) -m opvar.arrays --kit $$kit --stages $(ARRAY_STAGES) || exit 1; done

# Decompose the arrays again and compare with results/, then judge recovery, stage scaling
# and det flatness, with every miss held to the unmet list. Every kit is run before the target fails.
arrays-check: venv
	status=0; for kit in $(KITS); do \
	  $(PY) -m opvar.arrays --kit $$kit --stages $(ARRAY_STAGES) --check || status=1; \
	  $(PY) -m opvar.checks.arrays --kit $$kit --stages $(ARRAY_STAGES) --pending signoff/pending || status=1; \
	done; exit $$status

steps: venv
	for kit in $(KITS); do $(PY) -m opvar.steps --kit $$kit --workers $(WORKERS) || exit 1; done

# Time one sample of every ring and arc deck, then split the NLDM time of the last make lib and
# of the committed cells by share, and sum the Monte Carlo time of every stage from the runs of
# the last make mc
bench: venv
	$(PY) -m opvar.bench --kits $(KITS)
	$(PY) -m opvar.bench --split --kits $(KITS)
	$(PY) -m opvar.bench --mc-split --kits $(KITS)

# Chains of every stage cell and the mixed chains against each written library.
# Every kit is run before the target fails.
timed-paths: venv
	status=0; for kit in $(KITS); do \
	  $(PY) -m opvar.checks.timed_paths --kit $$kit --lib "$$(ls build/lib/$$kit/opvar_$${kit}_tt_*.lib)" \
	    --stages $(TIMED_STAGES) --lengths 7 19 --mixed --workers $(WORKERS) || status=1; \
	done; exit $$status

# Nominal ring stages against each written library, with the enable's neighbours held to the unmet list.
# Every kit is run before the target fails.
consistency: venv
	status=0; $(foreach kit,$(KITS),$(PY) -m opvar.checks.consistency --kit $(kit) \
	  --lib "$$(ls build/lib/$(kit)/opvar_$(kit)_tt_*.lib)" --stages $(CONSISTENCY_STAGES) \
	  --class-bound $(CONSISTENCY_CLASS) --listed $(CONSISTENCY_LISTED_$(kit)) --lengths $(CONSISTENCY_LENGTHS) \
	  --pending signoff/pending --workers $(WORKERS) || status=1;) exit $$status

# Every mapping design onto each written library. Every kit is run before the target fails.
mapping: venv
	status=0; for kit in $(KITS); do \
	  $(PY) -m opvar.checks.mapping --lib "$$(ls build/lib/$$kit/opvar_$${kit}_tt_*.lib)" || status=1; \
	done; exit $$status

pending: venv
	$(PY) -m opvar.checks.pending signoff/pending

# Written pin capacitance of every pin against ngspice's own integral of the same run
pin-capacitance: venv
	status=0; for kit in $(KITS); do \
	  $(PY) -m opvar.checks.pin_capacitance --kit $$kit --lib "$$(ls build/lib/$$kit/opvar_$${kit}_tt_*.lib)" \
	    || status=1; \
	done; exit $$status

check: timed-paths consistency mapping pin-capacitance mc-check arrays-check pending

test: venv lib
	$(PY) -m pytest -q tests
	$(MAKE) check

signoff:
	signoff run signoff/sky130.toml
	signoff run signoff/ihp.toml

clean:
	rm -rf build
