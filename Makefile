# ------------------------------------------------------------------
# Makefile: venv, layouts, netlists, tests and sign-off
# ------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
KITS    := sky130 sg13g2

SHELL   := /bin/bash

export OMP_NUM_THREADS := 1

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A and ihp-sg13g2)
endif
export PDK_ROOT

.PHONY: all venv layouts tables test pytest signoff budget setup-budget trust codes-rc bias-study \
        blocks-rc solutions nodesets clean

all: layouts

# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------
# Layouts and netlists
# ------------------------------------------------------------------

layouts: venv
	$(PY) -m risprim.build --out build

# ------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------
# One ngspice run per kit, device and corner, at most four at once,
# each writing risprim/sizing/tables/KIT/DEVICE_CORNER.csv.

DEVICES := nmos pmos
CORNERS := tt ss_hot_low ff_cold_high
TABLES  := $(foreach kit,$(KITS),$(foreach device,$(DEVICES),\
               $(foreach corner,$(CORNERS),table-$(kit)-$(device)-$(corner))))

tables: venv
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j4 $(TABLES) || exit 1; \
	echo "time: tables $$(( $$(date +%s) - start )) s"

table-%:
	@set -- $(subst -, ,$*); \
	$(PY) -m risprim.sizing.tables --kit $$1 --device $$2 --corner $$3 \
	    --out risprim/sizing/tables

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
# Every configuration runs whole, and the target fails when any of
# them ends in SIGNOFF FAIL or ERROR.

# Each step prints its wall time and the CPU time of all its processes,
# from which the README's CPU-minute table is kept.
TIMED = TIMEFORMAT="time: STEP %R s wall, %U s user, %S s system"

test: layouts
	@status=0; \
	$(TIMED); TIMEFORMAT=$${TIMEFORMAT/STEP/pytest}; \
	time $(MAKE) --no-print-directory pytest || status=1; \
	$(TIMED); TIMEFORMAT=$${TIMEFORMAT/STEP/signoff}; \
	time $(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

pytest: venv
	$(PY) -m pytest -q

# The two kits run side by side, each configuration's report printed whole.
signoff:
	@$(MAKE) --no-print-directory -j2 $(foreach kit,$(KITS),signoff-kit-$(kit))

signoff-kit-%:
	@mkdir -p build/logs; status=0; \
	for block in primitives idac comparator; do \
	    $(TIMED); TIMEFORMAT=$${TIMEFORMAT/STEP/signoff $${block}_$*}; \
	    { time signoff run signoff/$${block}_$*.toml > build/logs/$${block}_$*.out 2>&1; } \
	        2> build/logs/$${block}_$*.time || status=1; \
	    echo "== signoff run signoff/$${block}_$*.toml"; cat build/logs/$${block}_$*.out; \
	    printf "%s\n" "$$(cat build/logs/$${block}_$*.time)"; \
	done; exit $$status

signoff-%:
	signoff run signoff/$*.toml

# ------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------

budget: venv
	$(PY) benches/budget/budget.py build/budget

# Set-up time of the IDAC's flat netlist with bare numbers against the
# quoted form, and the loop at code 1 in both forms.
setup-budget: layouts
	@for kit in $(KITS); do \
	    $(PY) benches/budget/setup.py --kit $$kit --loop build/budget/setup_$$kit || exit 1; \
	done

# DC solutions of the IDAC at tt: sweeps of IOUT by 10 uV, the step from
# code 239 to 240 and the codes bench against operating points from
# scratch, on the schematic and with the array that sign-off extracted
# (run `make signoff` first), and the floating nodes by two ways to an
# operating point on sky130. SG13G2's transient operating point does not
# settle its floating nodes (README 9.4), so that study is not run there.
TRUST = $(PY) -m risprim.measure.trust build/$$kit/spice/idac.spice

trust: layouts
	@status=0; for kit in $(KITS); do \
	    array=build/signoff/idac_$$kit/netlists/idac_array.spice; \
	    for study in "" --step --cold; do \
	        $(TRUST) build/trust/$$kit --kit $$kit --config signoff/idac_$$kit.toml \
	            $$study || status=1; \
	        $(TRUST) build/trust/$${kit}_rc --kit $$kit --config signoff/idac_$$kit.toml \
	            --array $$array $$study || status=1; \
	    done; \
	done; \
	kit=sky130; $(TRUST) build/trust/$$kit --kit $$kit --config signoff/idac_$$kit.toml \
	    --floating || status=1; \
	exit $$status

# The codes bench on the IDAC whose idac_array is the one that sign-off
# extracted (run `make signoff` first), at the three corners, with its
# CPU seconds; it fails on a fallback (README 9.1).
codes-rc: layouts
	@status=0; for kit in $(KITS); do \
	    array=build/signoff/idac_$$kit/netlists/idac_array.spice; \
	    for corner in tt ss_hot_low ff_cold_high; do \
	        $(TRUST) build/codes_rc/$$kit --kit $$kit --config signoff/idac_$$kit.toml \
	            --array $$array --codes --corner $$corner || status=1; \
	    done; \
	done; \
	exit $$status

# The biases of the IDAC on the step and supply benches at the three
# corners, and on the codes bench at tt, with the idac_array that sign-off
# extracted (run `make signoff` first), and the table that chooses among
# them (README 9.5). The runs are independent, so make -j shares them out.
BIASES        = reference16 reference24 reference32 follower4 follower8
STUDY_CORNERS = tt ss_hot_low ff_cold_high
STUDY_FOLDERS = $(foreach kit,$(KITS),$(foreach bias,$(BIASES),$(foreach corner,$(STUDY_CORNERS),\
                    build/bias_study/$(kit)-$(bias)-$(corner))))
study_word    = $(word $(1),$(subst -, ,$(notdir $(2))))
study_args    = --kit $(call study_word,1,$(1)) --bias $(call study_word,2,$(1)) \
                --corner $(call study_word,3,$(1)) --config signoff/idac_$(call study_word,1,$(1)).toml \
                --array build/signoff/idac_$(call study_word,1,$(1))/netlists/idac_array.spice

bias-study: $(addsuffix /figures.json,$(STUDY_FOLDERS)) \
            $(addsuffix /codes.json,$(filter %-tt,$(STUDY_FOLDERS)))
	$(PY) -m risprim.measure.bias_study --table build/bias_study

build/bias_study/%/figures.json: | layouts
	$(PY) -m risprim.measure.bias_study build/bias_study/$* $(call study_args,$*)

build/bias_study/%/codes.json: | layouts
	$(PY) -m risprim.measure.bias_study build/bias_study/$* $(call study_args,$*) --codes

# The bias, amplifier and cascode benches at tt on the schematic and on
# the blocks that sign-off extracted (run `make signoff` first), and the
# table of one against the other.
BLOCKS = $(PY) -m risprim.measure.blocks

blocks-rc: layouts
	@status=0; for kit in $(KITS); do \
	    extracted=build/signoff/idac_$$kit/netlists; \
	    $(BLOCKS) --kit $$kit --config signoff/idac_$$kit.toml \
	        --netlist build/$$kit/spice/idac.spice --out build/blocks/$$kit/schematic || status=1; \
	    $(BLOCKS) --kit $$kit --config signoff/idac_$$kit.toml \
	        --netlist build/$$kit/spice/idac.spice --netlist $$extracted/idac_bias.spice \
	        --netlist $$extracted/idac_amplifier.spice --netlist $$extracted/idac_cascode.spice \
	        --out build/blocks/$$kit/extracted || status=1; \
	    $(BLOCKS) --compare build/blocks/$$kit/schematic build/blocks/$$kit/extracted || status=1; \
	done; \
	exit $$status

# The operating points that the IDAC benches start from, solved from
# scratch on the schematic at the three corners (README 9.7). Run it
# after a change to the IDAC's circuit; the freshness test fails while
# the stored points are stale.
POINTS = $(PY) -m risprim.measure.points

solutions: layouts
	@status=0; for kit in $(KITS); do \
	    $(POINTS) solve --kit $$kit --folder build/points || status=1; \
	done; \
	exit $$status

# Every bench that starts from nodesets, run from them and from scratch
# at tt on the schematic, and the units bench on mismatch sample 1 with
# the idac_array that sign-off extracted and sign-off's own header (run
# `make signoff` first), with their CPU seconds (README 6 and 9.7).
nodesets: layouts
	@status=0; for kit in $(KITS); do \
	    $(POINTS) compare --kit $$kit --folder build/points || status=1; \
	    $(POINTS) compare --kit $$kit --bench units --folder build/points_rc \
	        --array build/signoff/idac_$$kit/netlists/idac_array.spice \
	        --header build/signoff/idac_$$kit/spec/units/tt_sample_1/header.spice || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
