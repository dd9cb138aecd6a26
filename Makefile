# ==============================================================================
#  Makefile   build and test rhomemtile
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
KITS    := sky130
CONFIGS := $(foreach kit,$(KITS),signoff/gc_$(kit).toml)

NPROC   ?= $(shell nproc)
COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD 2>/dev/null || echo -dirty)
STUDY   := build/study

.PHONY: all setup study-setup build test pytest signoff retention-study pf-sweep clean

all: build

# ------------------------------------------------------------------------------
#  Virtual environment
# ------------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -e .
	touch $@

# ------------------------------------------------------------------------------
#  Cells of every kit
# ------------------------------------------------------------------------------

build: setup
	$(foreach kit,$(KITS),$(PY) -m rhomemtile build --kit $(kit) &&) true

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	@start=$$(date +%s); $(PY) -m pytest -q; status=$$?; \
	echo "== pytest $$(( $$(date +%s) - start )) s"; exit $$status

# A verdict of FAIL or ERROR fails the target; OPEN lists what is pending.
# Core-minutes are the CPU time of signoff and every tool it ran.
signoff: build
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    TIMEFORMAT="%R %U %S"; \
	    { time signoff run $$config 2>&1 | tee build/signoff-$$name.txt; } 2> build/signoff-$$name.time; \
	    awk -v config=$$config '{ printf "== signoff %s %.0f s, %.1f core-minutes\n", config, $$1, ($$2 + $$3) / 60 }' \
	        build/signoff-$$name.time; \
	    verdict=$$(tail -n 1 build/signoff-$$name.txt); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; exit 1 ;; esac; \
	done

# ------------------------------------------------------------------------------
#  Studies, run by hand and not in CI
# ------------------------------------------------------------------------------

study-setup: setup
	$(PY) -m pip install --quiet --no-cache-dir -e .[study]

retention-study: build study-setup
	rm -rf $(STUDY)/retention
	signoff sim signoff/gc_sky130.toml retention --out $(STUDY)/retention -j $(NPROC)
	$(PY) benches/retention_study.py --kit sky130 --runs $(STUDY)/retention/spec/retention \
	    --fine $(STUDY)/retention/fine --report docs/retention_sky130.md \
	    --plot docs/retention_sky130.png --jobs $(NPROC) \
	    --run-name "make retention-study at $(COMMIT)"

pf-sweep: build
	$(PY) benches/pf_sweep.py --kit sky130 --out $(STUDY)/pf_sweep --report docs/pf_sweep_sky130.md \
	    --jobs $(NPROC) --run-name "make pf-sweep at $(COMMIT)"

clean:
	rm -rf build
