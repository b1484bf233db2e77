# phalatch: layouts, netlists, tests and sign-off
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

PYTHON ?= python3
VARIANT ?= 9t
BUILD := build/strongarm_$(VARIANT)

# simulations a sign-off run starts at once (signoff's -j). nproc answers OMP_NUM_THREADS where it is set,
# so it is asked without it
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# Monte Carlo of the offset at tt
MC_BENCH ?= offset
MC_SAMPLES ?= 500
MC_CORES ?= 4
MC_OUT := build/mc/$(MC_BENCH)

.PHONY: help setup all sizing layout extract prims check-geometry check-rules draw test signoff signoff-prims mc compare phases clean

help:
	@echo "make setup            install the package and its test tools"
	@echo "make all              build every layout and netlist"
	@echo "make sizing           run the phase search into build/sizing/ (copy to phalatch/sizing/ to adopt it)"
	@echo "make layout           build the latch (VARIANT=9t) into build/strongarm_<variant>/"
	@echo "make extract          extract the latch (VARIANT=9t) into build/extracted/strongarm_<variant>.spice"
	@echo "make prims            draw one instance of each primitive into build/prims/, and the sign-off cells into build/prim_cells/"
	@echo "make check-geometry   guard ring and dummies of every layout CI builds, one line a finding"
	@echo "                      (GEOMETRY_LAYOUTS=\"a.gds b.gds\" checks only those, each with its ring)"
	@echo "make check-rules      our own LU.b and wide-metal spacing of the layouts CI builds, one line a finding"
	@echo "make draw SEED=N COUNT=N  draw random primitive parameters, build each and run drc and lvs (a score, not in CI)"
	@echo "make test             run the tests"
	@echo "make signoff          size and build the latch (VARIANT=9t), then run signoff on it with JOBS=$(JOBS)"
	@echo "                      simulations at once; only SIGNOFF PASS is signed off"
	@echo "make signoff-prims    draw the primitives' sign-off cells, then run signoff on them"
	@echo "make mc               build, then $(MC_SAMPLES) mismatch samples of the offset at tt into $(MC_OUT)/, with its histogram"
	@echo "make compare          the 9T's gains over the 11T from both sign-off reports, with plots and a table in doc/"
	@echo "make phases           amplification time, gain and regeneration time constant of both latches at every"
	@echo "                      corner, on the sign-off runs' extracted netlists, and the delay rebuilt from them"
	@echo "make clean            remove build/"

setup:
	$(PYTHON) -m pip install -e .[test]

all: sizing layout prims

sizing:
	$(PYTHON) -m phalatch.sizing --variant $(VARIANT) --out build/sizing --jobs $(JOBS)

layout:
	$(PYTHON) -m phalatch.cli block strongarm --variant $(VARIANT)

# Both variants' top cell is strongarm, so each extraction is kept under its variant's name
extract: layout
	signoff extract signoff/strongarm.toml strongarm -D variant=$(VARIANT) --out build/signoff/extract-$(VARIANT) --to build/extracted/$(VARIANT)
	cp build/extracted/$(VARIANT)/strongarm.spice build/extracted/strongarm_$(VARIANT).spice

prims:
	$(PYTHON) -m phalatch.cli prim pair --device nmos --w 4 --l 0.3 --nf 2 --sources split
	$(PYTHON) -m phalatch.cli prim xcouple --device pmos --w 1 --l 0.2 --nf 2
	$(PYTHON) -m phalatch.cli prim switch --device nmos --w 6 --l 0.13 --nf 4
	$(PYTHON) -m phalatch.cli prim ring --kind ptap --width 6 --height 4
	$(PYTHON) -m phalatch.blocks.cells build/prim_cells

# Every layout that CI builds, for the checks that extraction cannot make. The list of the
# primitives' sign-off cells is checked against phalatch.blocks.cells by a test
PRIM_CELLS := adb_pair_common adb_pair_split adb_pair_unequal adb_pair_crossed adb_xcouple_pmos \
	adb_xcouple_split mirror_1_2 mirror_pmos_2_2_4 unit_array_3x3 transmission_gate cmd_pair \
	cmd_xcouple switch_nmos switch_pmos_dummies sweep_least_wl sweep_odd_fingers sweep_abab_pmos \
	sweep_ab_xcouple sweep_inner_dummies sweep_adb_least_pmos
BLOCK_LAYOUTS := build/strongarm_9t/strongarm.gds build/strongarm_11t/strongarm.gds
CELL_LAYOUTS := $(addprefix build/prim_cells/,$(addsuffix .gds,$(PRIM_CELLS)))
FINISHED_LAYOUTS := $(BLOCK_LAYOUTS) $(CELL_LAYOUTS) build/prims/ring.gds
# the bare primitives of make prims carry no ring or tie of their own: they stand inside a block's ring
PART_LAYOUTS := build/prims/pair.gds build/prims/xcouple.gds build/prims/switch.gds
LAYOUTS := $(FINISHED_LAYOUTS) $(PART_LAYOUTS)

# No layout is built by these checks, so a missing one fails (make all and make layout VARIANT=11t build them).
# GEOMETRY_LAYOUTS narrows the check to finished layouts of one's own, as the planted faults do
GEOMETRY_LAYOUTS ?=

check-geometry:
ifeq ($(strip $(GEOMETRY_LAYOUTS)),)
	@status=0; \
	$(PYTHON) -m phalatch.checks.geometry $(FINISHED_LAYOUTS) || status=$$?; \
	$(PYTHON) -m phalatch.checks.geometry --no-ring $(PART_LAYOUTS) || status=$$?; \
	exit $$status
else
	@$(PYTHON) -m phalatch.checks.geometry $(GEOMETRY_LAYOUTS)
endif

check-rules:
	@status=0; \
	echo "check-rules: LU.b is not run on $(PART_LAYOUTS), which have no tie of their own"; \
	$(PYTHON) rules/lu_b.py $(FINISHED_LAYOUTS) || status=$$?; \
	$(PYTHON) rules/wide_metal.py $(LAYOUTS) || status=$$?; \
	if [ $$status -eq 0 ]; then \
		echo "check-rules: LU.b on $(words $(FINISHED_LAYOUTS)) layouts and wide-metal spacing on $(words $(LAYOUTS)), no findings"; \
	fi; \
	exit $$status

SEED ?= 1
COUNT ?= 10

draw:
	$(PYTHON) -m phalatch.blocks.draw $(SEED) $(COUNT)

test:
	$(PYTHON) -m pytest -q

# The [[rebuilt]] check compares the committed sizing table with a fresh search, so both are made here
signoff: sizing layout
	signoff run signoff/strongarm.toml -D variant=$(VARIANT) -j $(JOBS)

signoff-prims: prims
	signoff run signoff/prims.toml -j $(JOBS)

# A missed offset row still gets its summary and histogram, and the target then fails with signoff's status
mc: layout
	signoff sim signoff/strongarm.toml $(MC_BENCH) -D variant=$(VARIANT) --corner tt --samples $(MC_SAMPLES) -j $(MC_CORES) --out $(MC_OUT); \
	status=$$?; \
	$(PYTHON) -m phalatch.characterise.montecarlo summary $(MC_OUT)/spec --figure $(MC_BENCH).offset_mv --samples $(MC_SAMPLES) --histogram $(MC_OUT)/offset_histogram.png || exit $$?; \
	exit $$status

# Reads the reports of signoff runs made with -D variant=9t and -D variant=11t; it runs neither
COMPARE_RUNS := build/signoff/strongarm-9t build/signoff/strongarm-11t

compare:
	$(PYTHON) -m phalatch.characterise.compare $(COMPARE_RUNS) \
		--vdiff-plot doc/comparison_vdiff.png --vcm-plot doc/comparison_vcm.png --table doc/comparison_gains.rst

# The delay bench again on each run's extracted netlist, with A and A' written, two simulations at once
phases:
	$(PYTHON) -m phalatch.characterise.phases run $(COMPARE_RUNS) --out build/phases

clean:
	rm -rf build
