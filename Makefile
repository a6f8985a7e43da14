# -----------------------------------------------------------------------------
# Makefile: HUTIR simulation, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/hutir.toml
BENCHES := operating startup line ripple stability mismatch trim noise trim_step model wells trim_wells startup_wells
# Block benches that read devices by their schematic names
SCHEMATIC_BENCHES := vref_leak

.PHONY: all deps sim test signoff sizing gds layout layout-png crossings plots clean

all: test

# Python packages of the measurement code and the tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Typical-corner benches and their table
sim: deps layout
	@mkdir -p build
	@status=0; \
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done > build/sim_tt.log 2>&1; \
	for bench in $(SCHEMATIC_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --schematic || status=1; \
	done >> build/sim_tt.log 2>&1; \
	cat build/sim_tt.log; \
	echo "=== typical-corner rows"; \
	sort -u build/signoff/hutir.sim.*/spec/values.csv | grep -v '^row,'; \
	if [ $$status -ne 0 ]; then echo "a bench missed a row or failed; see above"; exit 1; fi

# Unit tests of the measurement code, the ACM equations and the benches'
# posts, and of the drawn 4T's diffusion and junctions, which read build/
test: deps layout
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration
signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# GDS of the drawn cells, and the own extraction of the 4T and the top level
# with the kit's well junctions in place of Magic's well capacitance
# GDS alone, for planted layout faults that LVS must refuse
gds:
	$(KLAYOUT_PYTHON) layout/draw.py --gds build/gds

layout: gds
	signoff extract layout/extract.toml hutir_vref hutir
	$(KLAYOUT_PYTHON) -m hutir.junctions

layout-png:
	$(KLAYOUT_PYTHON) layout/draw.py --gds build/gds --png doc/layout

# Shortest benches at the crossings of the specified ranges, outside CI.
# Every run is kept in build/crossings.log, failures too.
CROSSING_BENCHES := operating vref_leak startup

crossings: deps layout
	@mkdir -p build
	@for crossing in "slow_cold --at vdd=1.98" "fast_hot --at vdd=1.62" "tt --at vdd=1.62 --at temp=0"; do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "=== $$bench at $$crossing"; \
	    case " $(SCHEMATIC_BENCHES) " in *" $$bench "*) flag=--schematic ;; *) flag= ;; esac; \
	    signoff sim $(CONFIG) $$bench --corner $$crossing $$flag || echo "=== $$bench at $$crossing: signoff sim exited non-zero, a row missed or the bench failed"; \
	  done; \
	done 2>&1 | tee build/crossings.log

# Datasheet curves in doc/plots from named runs in build/plots. The model's
# curve reads the model bench's CSV files in build/model, which this target
# does not make. Every bench run is kept, and a failed one fails the target.
PLOT_RUNS := model:tt model:slow_cold model:fast_hot trim:tt trim:slow_cold trim:fast_hot startup:tt startup:slow_cold \
             ripple:tt ripple:slow_cold ripple:fast_hot noise:tt

plots: deps layout
	@mkdir -p build/plots
	@status=0; \
	for run in $(PLOT_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  rm -rf build/plots/$${bench}_$${corner}; \
	  signoff sim $(CONFIG) $$bench --corner $$corner -j 1 --out build/plots/$${bench}_$${corner} \
	    || { echo "=== $$bench at $$corner: signoff sim exited non-zero"; status=1; }; \
	done; \
	$(PYTHON) -m hutir.plots || status=1; \
	exit $$status

# ACM fit and sizing report
sizing:
	$(PYTHON) -m hutir.sizing

clean:
	rm -rf build
