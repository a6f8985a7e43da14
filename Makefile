# -----------------------------------------------------------------------------
# Makefile: HUTIR simulation, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/hutir.toml
BENCHES := operating startup line ripple stability trim noise trim_step

.PHONY: all sim test signoff sizing clean

all: test

# Typical-corner benches and their table
sim:
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done 2>&1 | tee build/sim_tt.log
	@grep -E '^row ' build/sim_tt.log > build/sim_tt_table.txt || true
	@cat build/sim_tt_table.txt

# Unit tests of the measurement code, the ACM equations and the benches' posts
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# ACM fit and sizing report
sizing:
	$(PYTHON) -m hutir.sizing

clean:
	rm -rf build
