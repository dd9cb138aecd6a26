# ==============================================================================
#  Makefile   build and test rhomemtile
# ==============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
KITS    := sky130
CONFIGS := $(foreach kit,$(KITS),signoff/gc_$(kit).toml)

.PHONY: all setup build test pytest signoff clean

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
signoff: build
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).txt; \
	    echo "== signoff $$config $$(( $$(date +%s) - start )) s"; \
	    verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).txt); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; exit 1 ;; esac; \
	done

clean:
	rm -rf build
