# KOMPA: `make` builds and verifies the library; `make test` runs the tests.
PY    ?= python3
export OMP_WAIT_POLICY = passive
export OMP_NUM_THREADS = 1
# ngspice links libgomp: spinning threads starve each other when runs share cores; one thread per run
# (kompa/verify/ngspice.py also writes `set num_threads=1` into every run's .spiceinit)
# J: the cores of the CPU affinity (taskset).  GNU nproc honours OMP_NUM_THREADS / OMP_THREAD_LIMIT, and
# make passes the exports above to $(shell): nproc runs without them (tests/test_makefile.py)
J     ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc 2>/dev/null || echo 2)
CELL  ?=
KOMPA  = $(PY) -m kompa
CELLS  = $(if $(CELL),--cell "$(CELL)")
DEPS   = build/.deps

.PHONY: all deps gds cdl drc klayout lvs pex sim abut report cell test clean
# make: every cell (GDS, CDL, Magic DRC, the kit's KLayout deck, LVS, vectors on the extracted netlist,
# abutment with every cell), the views, the three macro widths (build, Magic DRC, KLayout DRC, LVS), and
# one closing line with the counts and the wall time (kompa/signoff/verdict.py)
MAKE_START := $(shell date +%s)
all: $(DEPS)
	$(KOMPA) all -j $(J) $(CELLS)
	$(PY) -m kompa.views views
	$(if $(CELL),,$(PY) -m kompa.macro all)
	@$(PY) -m kompa.signoff.verdict --since $(MAKE_START) $(CELLS) $(if $(CELL),--no-macro)

deps: $(DEPS)
$(DEPS): requirements.txt
	PIP_ROOT_USER_ACTION=ignore $(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

gds cdl drc klayout lvs pex sim abut report: $(DEPS)
	$(KOMPA) $@ -j $(J) $(CELLS)

cell: $(DEPS)
	@test -n "$(CELL)" || { echo "kompa: error: give the cell: make cell CELL=<name>" >&2; exit 2; }
	$(KOMPA) cell -j $(J) $(CELLS)

# dynamic cells (kompa/bench/dynamic.py): invariant benches, sizing study, leakage; the three layout faults, each a
# patch applied to a copy of the tree (tests/faultkit.py, tests/faults/); at most 3 tools at once
DJ = $(if $(filter-out 1 2,$(J)),3,$(J))
.PHONY: dynamic faults sizing leakage
dynamic: $(DEPS)
	$(PY) -m kompa.bench.dynamic dynamic -j $(DJ)
faults: $(DEPS)
	$(PY) tests/faultkit.py -j $(DJ)
sizing: $(DEPS)
	$(PY) -m kompa.bench.dynamic sizing -j $(DJ)
leakage: $(DEPS)
	$(PY) -m kompa.bench.dynamic leakage -j $(DJ) $(CELLS)

# the XOR family against sky130_fd_sc_hd (kompa/bench/compare.py) -> reports/compare_hd.md; at most 3 ngspice at once
CJ = $(if $(filter-out 1 2,$(J)),3,$(J))
.PHONY: compare
compare: $(DEPS)
	$(PY) -m kompa.bench.compare -j $(CJ) $(CELLS)

test: $(DEPS)
	$(PY) -m pytest -q --durations=25 tests

# --- sign-off (kompa/signoff, tests/signoff): every check of the user's CI order in one run:
#     Magic + KLayout DRC of every cell between taps and of the abutment array, LVS, the extracted
#     cells against lib/kompa.v at tt and ss, the dynamic benches and layout faults, ties / decap / taps, one arc per
#     cell, OpenSTA on every Liberty, the views re-made, the XOR against the kit, the damage campaign,
#     every committed Liberty regenerated from scratch and compared byte for byte (make lib-check).
SIGNOFF_TESTS = tests/signoff tests/check/test_foundation.py tests/views/test_views.py tests/views/test_port_order.py \
                tests/bench/test_dynamic.py tests/faults tests/bench/test_seqsim.py tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner
.PHONY: signoff damage unmet unmet-check release libcheck
# every entry type of every cell's Liberty re-simulated by the check's own decks at tt and ss
# (kompa/signoff/libcheck.py; make test runs it in tests/signoff/test_libcheck.py with its planted damages)
libcheck: $(DEPS)
	$(PY) -m kompa.signoff.libcheck -j $(J) $(CELLS) $(CORNERS)
signoff: $(DEPS)
	$(PY) -m pytest -q $(SIGNOFF_TESTS)
# the damage campaign of tests/cases/damages.toml on copies under build/damage/ (test machinery: tests/damagekit.py)
damage: $(DEPS)
	$(PY) tests/damagekit.py
# the mutants of tests/mutants/*.toml: max <-> min (and < <-> <=) at each listed reduction, each on its own copy of
# the tracked tree under build/mutants/, the site's tests run there -> reports/mutants.md (tests/mutants.py)
.PHONY: mutants
mutants: $(DEPS)
	$(PY) tests/mutants.py -j $(J)
# reports/unmet.md: targets.toml against the committed reports (other helpers add rows to targets.toml)
unmet: $(DEPS)
	@$(PY) -m kompa.signoff unmet
# the same list into build/unmet.md, printed, and compared with the committed one (CI: fails when stale)
unmet-check: $(DEPS)
	@$(PY) -m kompa.signoff unmet --check
release: $(DEPS)
	@$(PY) -m kompa.signoff release "$(VERSION)"

clean:
	rm -rf build

# --- kompa_macro<W> (kompa/macro/): W = 8, 16, 32; WIDTH=8 (or 8,32) picks widths, default all three.
#     macro = build + Magic DRC + KLayout DRC + LVS; the benches run on the extracted macro; reports/macro.md
WIDTHS = $(if $(WIDTH),--width "$(WIDTH)")
MACRO_STEPS = drc klayout lvs pex vectorfile model vectors glitch sleep leakage char charleak check baseline leakstudy report
.PHONY: macro $(addprefix macro-,$(MACRO_STEPS))
macro: $(DEPS)
	$(PY) -m kompa.macro all $(WIDTHS)
$(addprefix macro-,$(MACRO_STEPS)): $(DEPS)
	$(PY) -m kompa.macro $(subst macro-,,$@) $(WIDTHS) $(CORNERS)

# --- the source paper's comparison (kompa/bench/paper.py): benches on extracted cells -> reports/paper.md,
#     plots in build/paper/; at most 3 ngspice runs at once
PJ = $(if $(filter-out 1 2,$(J)),3,$(J))
.PHONY: paper paper-temp paper-noise
paper: $(DEPS)
	$(PY) -m kompa.bench.paper table -j $(PJ)
paper-temp: $(DEPS)
	$(PY) -m kompa.bench.paper temp -j $(PJ)
paper-noise: $(DEPS)
	$(PY) -m kompa.bench.paper noise -j $(PJ)

# --- views (kompa/char/characterize.py, kompa/views): Liberty per corner from our ngspice runs on the
#     extracted cells, LEF + Verilog + CDL, datasheets (pictures in build/datasheets/)
CORNERS = $(if $(CORNER),--corner "$(CORNER)")
.PHONY: lib lib-check char-validate char-study fold corners views datasheets
lib: $(DEPS)
	$(PY) -m kompa.char.characterize -j $(J) $(CELLS) $(CORNERS)
# the three committed corners from scratch (own cache) into build/lib_check, compared byte for byte with lib/;
# CELL= (and CORNER=) regenerate some cells only: the header and their groups are compared
lib-check: $(DEPS)
	rm -rf build/lib_check
	$(PY) -m kompa.char.characterize -j $(J) $(CELLS) $(CORNERS) --fresh --char-dir build/lib_check/char --out build/lib_check --check
# our cells at the kit's 16 NLDM corners (others than the committed three into build/lib/) -> reports/corners.md
corners: $(DEPS)
	$(PY) -m kompa.views.corners -j $(J) $(CELLS) $(CORNERS)
# the characterizer on sky130_fd_sc_hd cells (the kit's netlists) against the kit's Liberty -> reports/char_validation.md
char-validate: $(DEPS)
	$(PY) -m kompa.views.validate -j $(J) $(CELLS) $(CORNERS)
# the fold search (kompa/bench/fold.py): the narrowest two-row placement of CELL, or of every cell over
# its site limit into reports/fold.md (mux4_1, whose one delay judgement takes about 90 CPU s, on its own
# with 30 judgements into reports/fold_mux4_1.md); winners go to build/fold/<cell>.txt (adopted by a commit)
fold: $(DEPS)
	$(PY) -m kompa.bench.fold -j $(J) $(if $(CELL),--cell "$(CELL)",--skip mux4_1 --report reports/fold.md)
	$(if $(CELL),,$(PY) -m kompa.bench.fold -j 1 --cell mux4_1 --judged 30 --report reports/fold_mux4_1.md)
# the characterizer's step control against a fine reference, on every EVERY-th table point of the cells
# (reports/char_speed.md, section 8)
STUDY_CELLS = mux4_1,par4_1,fa_1,xor2_1,a21oi_1,nand2_1
char-study: $(DEPS)
	$(PY) -m kompa.char.stepstudy -j $(J) --cell "$(or $(CELL),$(STUDY_CELLS))" $(if $(CORNER),--corner $(CORNER)) \
		$(if $(EVERY),--every $(EVERY))
views: $(DEPS)
	$(PY) -m kompa.views views
datasheets: $(DEPS)
	$(PY) -m kompa.views datasheets $(CELLS)

# sequential cells (kompa/cells/seq.py): extracted netlists against the Verilog models at tt and ss
# (kompa/bench/seqsim.py) -> reports/seq.md; their Liberty groups (kompa/char/seqlib.py through characterize) -> lib/*.lib;
# Yosys dfflibmap + abc onto the tt Liberty -> reports/seq_map.md; at most 2 tools at once
SJ = $(if $(filter-out 1,$(J)),2,1)
.PHONY: seq seqlib seqmap seqcompare
SEQ_CELLS = dfxtp_1,dfxtp_2,dfxtp_4,dfrtp_1,dfstp_1,dfrbp_1,edfxtp_1,dlxtp_1,dlclkp_1
seq: $(DEPS)
	$(PY) -m kompa.views views
	$(KOMPA) gds -j $(SJ) --cell "$(or $(CELL),$(SEQ_CELLS))"
	$(KOMPA) drc -j $(SJ) --cell "$(or $(CELL),$(SEQ_CELLS))"
	$(KOMPA) lvs -j $(SJ) --cell "$(or $(CELL),$(SEQ_CELLS))"
	$(KOMPA) abut -j $(SJ) --cell "$(or $(CELL),$(SEQ_CELLS))"
	$(PY) -m kompa.bench.seqsim -j $(SJ) $(CELLS)
	$(PY) -m kompa.bench.seqsim --checks $(CELLS)
seqlib: $(DEPS)
	$(PY) -m kompa.char.characterize -j $(SJ) --cell "$(or $(CELL),$(SEQ_CELLS))" $(CORNERS)
seqmap: $(DEPS)
	$(PY) -m kompa.blocks.seqmap
seqcompare: $(DEPS)
	$(PY) -m kompa.bench.seqcompare -j $(SJ) $(CELLS)

# any RTL through Yosys + OpenROAD with our library, and the same RTL with sky130_fd_sc_hd:
# build/block/<TOP>/result.json (kompa/blocks/flow.py).  `make blocks` runs the committed designs
# (kompa/blocks/designs.py, BLOCKS= picks some) and writes their sections of reports/block.md.
DESIGN ?=
TOP    ?=
CLOCK  ?=
PERIOD ?= 10
UTIL   ?= 40
BLOCKS ?=
.PHONY: block blocks
block: $(DEPS)
	@test -n "$(DESIGN)" -a -n "$(TOP)" || { echo "kompa: error: give the design: make block DESIGN=path/to/rtl.v TOP=module [CLOCK=port PERIOD=ns UTIL=percent]" >&2; exit 2; }
	$(PY) -m kompa.blocks.flow "$(DESIGN)" "$(TOP)" $(if $(CLOCK),--clock "$(CLOCK)") --period "$(PERIOD)" --util "$(UTIL)"
blocks: $(DEPS)
	$(PY) -m kompa.blocks.designs $(BLOCKS)

# OpenROAD-flow-scripts with PLATFORM=kompa (platforms/kompa/, kompa/blocks/orfs.py) up to a routed
# result in build/orfs/<design>/, our sign-off on it, the ORFS section of reports/block.md:
# ORFS_DESIGN=gcd (ORFS's own config) and/or secded
ORFS_DESIGN ?= secded gcd
.PHONY: orfs
orfs: $(DEPS)
	$(PY) -m kompa.blocks.orfs run $(ORFS_DESIGN)

# --- a block with the macro as a hard macro (kompa/blocks/macroblock.py): tests/cases/kompa_cmp64.v,
#     four kompa_macro16 + glue in our cells through OpenROAD, Magic / KLayout DRC, LVS with the
#     macro's hand-written reference, gate-level sim against tests/cases/kompa_cmp64_model.v, STA at
#     three corners with the macro's Liberty -> build/block/kompa_cmp64/result.json, reports/macro_block.md
#     (MACRO_PERIOD=ns overrides the clock period)
.PHONY: macro-block
macro-block: $(DEPS)
	$(PY) -m kompa.blocks.macroblock $(if $(MACRO_PERIOD),--period "$(MACRO_PERIOD)")

# --- speed figures, measured (kompa/signoff/benchci.py): .ci/run on a clean clone of HEAD under
#     taskset -c $(CORES), CI=true, an empty HOME -> the rows of reports/bench_ci.md that targets.toml reads
CORES ?= 0,1
.PHONY: bench-ci
bench-ci: $(DEPS)
	$(PY) -m kompa.signoff.benchci --cores "$(CORES)"
# the same for a newcomer's first `make` on a clean clone (CORES=0-7 for every core of this machine)
.PHONY: bench-make
bench-make: $(DEPS)
	$(PY) -m kompa.signoff.benchci --what make --cores "$(CORES)"
