# ==============================================================================
#  Makefile   build and test rhomemtile
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
KITS    := sky130 sg13g2
CONFIGS := $(foreach kit,$(KITS),signoff/gc_$(kit).toml)

NPROC   ?= $(shell nproc)
COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD 2>/dev/null || echo -dirty)
STUDY   := build/study

.PHONY: all setup study-setup build test pytest signoff retention-study pf-sweep clean
.PHONY: $(addprefix retention-study-,$(KITS)) $(addprefix pf-sweep-,$(KITS)) write-read-study
.PHONY: $(addprefix write-read-study-,$(KITS)) write-read-levers write-read-crossings
.PHONY: $(addprefix write-read-levers-,$(KITS)) $(addprefix write-read-crossings-,$(KITS))
.PHONY: wwl-driver-study $(addprefix wwl-driver-study-,$(KITS)) check-taps
.PHONY: rwl-driver-study $(addprefix rwl-driver-study-,$(KITS))
.PHONY: wbl-driver-study $(addprefix wbl-driver-study-,$(KITS))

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

test: pytest signoff check-taps

pytest: setup
	@start=$$(date +%s); $(PY) -m pytest -q; status=$$?; \
	echo "== pytest $$(( $$(date +%s) - start )) s"; exit $$status

# Every configuration runs at once on all the cores, so that the longer run
# takes the cores that the shorter one leaves. A verdict of FAIL or ERROR
# fails the target; OPEN lists what is pending. Core-minutes are the CPU time
# of signoff and every tool it ran.
signoff: build
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( TIMEFORMAT="%R %U %S"; \
	      { time signoff run -j $(NPROC) $$config > build/signoff-$$name.txt 2>&1; } 2> build/signoff-$$name.time ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/signoff-$$name.txt; \
	    awk -v config=$$config '{ printf "== signoff %s %.0f s, %.1f core-minutes\n", config, $$1, ($$2 + $$3) / 60 }' \
	        build/signoff-$$name.time; \
	    verdict=$$(tail -n 1 build/signoff-$$name.txt); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; status=1 ;; esac; \
	done; \
	cat $(foreach config,$(CONFIGS),build/signoff-$(basename $(notdir $(config))).time) | \
	    awk '{ cpu += $$2 + $$3 } END { printf "== signoff total %.1f core-minutes\n", cpu / 60 }'; \
	exit $$status

# ------------------------------------------------------------------------------
#  Studies, run by hand and not in CI
# ------------------------------------------------------------------------------

study-setup: setup
	$(PY) -m pip install --quiet --no-cache-dir -e .[study]

retention-study: $(addprefix retention-study-,$(KITS))

pf-sweep: $(addprefix pf-sweep-,$(KITS))

$(addprefix retention-study-,$(KITS)): retention-study-%: build study-setup
	rm -rf $(STUDY)/retention_$*
	signoff sim signoff/gc_$*.toml retention --out $(STUDY)/retention_$* -j $(NPROC)
	$(PY) benches/retention_study.py --kit $* --runs $(STUDY)/retention_$*/spec/retention \
	    --fine $(STUDY)/retention_$*/fine --report doc/retention_$*.md \
	    --plot doc/retention_$*.png --jobs $(NPROC) \
	    --run-name "make retention-study at $(COMMIT)"

# The write and read path study runs on the extracted cells of the last signoff run.
write-read-study: $(addprefix write-read-study-,$(KITS))

write-read-levers: $(addprefix write-read-levers-,$(KITS))

write-read-crossings: $(addprefix write-read-crossings-,$(KITS))

$(addprefix write-read-study-,$(KITS)): write-read-study-%: build
	$(PY) benches/write_read_study.py --kit $* --jobs $(NPROC)
	$(PY) benches/write_read_study.py --kit $* --hand tt:85

$(addprefix write-read-levers-,$(KITS)): write-read-levers-%: build
	$(PY) benches/write_read_levers.py --kit $* --jobs $(NPROC) --report doc/write_read_levers_$*.md \
	    --run-name "make write-read-levers at $(COMMIT)"

# The slow PMOS at -40 C and ff at 85 C, each at the other end of the supply
# range, with the RBL route estimate 20% under and over.
CROSSING_POINTS := --point ss:-40:1.32 --point sf:-40:1.32 --point ff:85:1.08

$(addprefix write-read-crossings-,$(KITS)): write-read-crossings-%: build
	$(PY) benches/write_read_study.py --kit $* --jobs $(NPROC) --tag crossings_route_low \
	    --route-scale 0.8 $(CROSSING_POINTS)
	$(PY) benches/write_read_study.py --kit $* --jobs $(NPROC) --tag crossings_route_high \
	    --route-scale 1.2 $(CROSSING_POINTS)

# The slowest read of each kit through the extracted rwl_driver and rbl_predischarge
DRAWN_POINT_sky130 := sf:-40
DRAWN_POINT_sg13g2 := fs:85

.PHONY: write-read-drawn $(addprefix write-read-drawn-,$(KITS))
write-read-drawn: $(addprefix write-read-drawn-,$(KITS))

$(addprefix write-read-drawn-,$(KITS)): write-read-drawn-%: build
	$(PY) benches/write_read_study.py --kit $* --jobs 2 --tag drawn --drawn --point $(DRAWN_POINT_$*)

# The same points written through the extracted wbl_driver, alone and with the
# drawn read path
.PHONY: write-read-wbl $(addprefix write-read-wbl-,$(KITS))
write-read-wbl: $(addprefix write-read-wbl-,$(KITS))

$(addprefix write-read-wbl-,$(KITS)): write-read-wbl-%: build
	$(PY) benches/write_read_study.py --kit $* --jobs 2 --tag wbl --wbl-drawn --point $(DRAWN_POINT_$*)
	$(PY) benches/write_read_study.py --kit $* --jobs 2 --tag drawn_wbl --drawn --wbl-drawn \
	    --point $(DRAWN_POINT_$*)

$(addprefix pf-sweep-,$(KITS)): pf-sweep-%: build
	$(PY) benches/pf_sweep.py --kit $* --out $(STUDY)/pf_sweep_$* --report doc/pf_sweep_$*.md \
	    --jobs $(NPROC) --run-name "make pf-sweep at $(COMMIT)"

# The write word-line driver, from its schematic into a half row of extracted cells
wwl-driver-study: $(addprefix wwl-driver-study-,$(KITS))

$(addprefix wwl-driver-study-,$(KITS)): wwl-driver-study-%: build
	$(PY) benches/wwl_driver_study.py --kit $* --jobs $(NPROC)

# The read word-line driver, from its netlist into a row of extracted cells. The
# hand checks run where the junction current is largest that the run can
# resolve: the highest rail on SKY130, and on SG13G2 the hot point with the
# highest rail, since its cold rails leave the current under 1 fA.
rwl-driver-study: $(addprefix rwl-driver-study-,$(KITS))

RWL_HAND_sky130 := sf:-40
RWL_HAND_sg13g2 := fs:85

$(addprefix rwl-driver-study-,$(KITS)): rwl-driver-study-%: build
	$(PY) benches/rwl_driver_study.py --kit $* --jobs $(NPROC)
	$(PY) benches/rwl_driver_study.py --kit $* --hand $(RWL_HAND_$*)

# The write bit-line driver, from its netlist into a column of extracted cells.
# The hand check runs at the point where its pull-up is weakest.
wbl-driver-study: $(addprefix wbl-driver-study-,$(KITS))

WBL_HAND_sky130 := ss:-40
WBL_HAND_sg13g2 := ss:85

$(addprefix wbl-driver-study-,$(KITS)): wbl-driver-study-%: build
	$(PY) benches/wbl_driver_study.py --kit $* --jobs $(NPROC)
	$(PY) benches/wbl_driver_study.py --kit $* --hand $(WBL_HAND_$*)

# The column mux and read latch row, from its netlist and the read path's sense inverters
.PHONY: column-mux2-study $(addprefix column-mux2-study-,$(KITS))
column-mux2-study: $(addprefix column-mux2-study-,$(KITS))

$(addprefix column-mux2-study-,$(KITS)): column-mux2-study-%: build
	$(PY) benches/column_mux2_study.py --kit $* --jobs $(NPROC)

# The own tap-ring check on every periphery cell of the last build
check-taps:
	@cells=$$($(PY) -c "from rhomemtile.build import PERIPHERY; print(' '.join(PERIPHERY))"); \
	if [ -z "$$cells" ]; then echo "check-taps: no periphery cell is built yet"; exit 1; fi; \
	status=0; \
	for kit in $(KITS); do \
	    $(PY) -m rhomemtile.checks.taps --kit $$kit $$(for cell in $$cells; do echo build/$$kit/gds/$$cell.gds; done) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
