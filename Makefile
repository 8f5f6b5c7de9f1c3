# Thrumline: every cell under cells/ from spec to signed-off, measured layout, its views,
# the merged library, and a routed block made of it.
#   make                  kit check, every cell, the library views and reports
#   make cell CELL=NAME   one cell (build/NAME/, its views and report)
#   make block            the routed, signed-off block (block/, reports/block.md)
#   make tdc_line         the TDC delay line, ours beside the kit's (reports/tdc_line.md)
#   make synth_block      the synthesized block at each utilisation (reports/synth_block.md)
#   make kitcheck         the kit check alone
#   make test             the CI stages in order (flow/stages.tcl): stage-1 (central cells and
#                         a routed block of them), stage-2 (sequential cells), stage-3 (the rest),
#                         each its build and then its tests; the first stage that fails stops it
#   make views            the fresh views and reports (build/fresh/) copied into the repository
# Targets are files under build/ with their real prerequisites: a second `make` with
# nothing changed runs no flow step, and a touched spec rebuilds that cell alone.
# Nothing here writes into the committed tree but `make views`: every view, Liberty file,
# datasheet and report is written under build/fresh/ at the path the repository keeps it
# at, and the tests compare the committed files with those (tests/test_fresh_views.py).
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# One variable per tool; exported so that the Python and Tcl of the flow call the same.
PY ?= python3
TCLSH ?= tclsh
MAGIC ?= magic
NGSPICE ?= ngspice
OPENROAD ?= openroad
KLAYOUT ?= klayout
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
STA ?= sta
export PY TCLSH MAGIC NGSPICE OPENROAD KLAYOUT IVERILOG VVP YOSYS STA

# The kit check stops every target but clean before anything runs (its message starts
# with nokit:), even when every file is up to date.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifneq ($(shell flow/need_kit.sh >&2 || echo missing),)
$(error the kit check failed)
endif
endif

CELLS := $(notdir $(wildcard cells/*))
# A decoupling capacitor (spec bench kind decap) has devices but no sizing loop: its kit
# decaps through the same bench (flow/decap.tcl), then its report.
DECAP := $(foreach c,$(CELLS),$(if $(shell grep -l '^dict set spec bench *{kind decap' cells/$c/$c.spec.tcl),$c))
# The other cells with devices go through the reference bench and the sizing loop; the
# cells without (taps, fillers) are signed off and written out only.
# A DCO delay stage (spec bench kind dco) is benched in a ring at every trim code by
# flow/dco.tcl, which also writes its report.
DCO := $(foreach c,$(CELLS),$(if $(shell grep -l '^dict set spec bench *{kind dco' cells/$c/$c.spec.tcl),$c))
SIZED := $(filter-out $(DECAP),$(foreach c,$(CELLS),$(if $(shell grep -l '^dict set spec devices' cells/$c/$c.spec.tcl),$c)))
LIB := thrumline
VENV := build/venv
# Where make writes what the repository also keeps (views, Liberty, datasheets, reports),
# each at its repository path below it; `make views` copies it into the repository.
FRESH := build/fresh
TT_LIB := lib/thrumline_tt_1p20V_27C.lib
SS_LIB := lib/thrumline_ss_1p20V_27C.lib

# What each step reads, by step.
RULES := flow/rules.tcl flow/rules.py flow/kit.py
GEN := $(RULES) template/thr_template.tcl flow/gen/layout.tcl flow/gen/row.tcl flow/gen/spacer.tcl flow/magic/build.tcl \
       flow/spec.tcl
EXTRACT := flow/extract.py flow/magic/extract.tcl
BENCH := flow/bench.py flow/bench/arc_tran.sp flow/bench/tie_dc.sp flow/logic.py flow/spice.py flow/pfd/bench.py flow/pfd/pfd_tran.sp flow/gates.py
CELLFLOW := flow/cellflow.py $(GEN) $(EXTRACT) $(BENCH)
LOOKALIKE := flow/lookalike/xor_kit.py
ABUT := flow/abut/placements.tcl flow/abut/place.py flow/rules.tcl template/thr_template.tcl
# The check by edge classes: the classes drawn by the template's procs, each cell's bands
# against them, its DRC alone and beside them.
EDGES := flow/abut/edges.tcl flow/abut/bands.py flow/abut/classes.tcl flow/gen/layout.tcl flow/layout_svg.py $(ABUT)
EDGE_CLASSES := build/edge_classes/classes.json
SIGNOFF := flow/signoff.py flow/lvs_ties.py $(EDGES) $(EDGE_CLASSES)
DECAP_BENCH := flow/decap.tcl flow/bench/decap_ac.sp flow/gates.py
DCO_BENCH := flow/dco.tcl flow/bench/dco_ring.sp
VIEWS := flow/views.py flow/liberty_read.py template/thr_template.tcl
DATASHEET := flow/datasheet.py flow/liberty_read.py flow/layout_svg.py flow/kit.py flow/spec.tcl flow/cellflow.py
CHAR := flow/liberty/char.py flow/liberty/char_pfd.py flow/logic.py flow/liberty/arc.sp flow/liberty/leak.sp \
        flow/liberty/pfd_arc.sp flow/liberty/pfd_pulse.sp flow/liberty/pfd_leak.sp flow/liberty/corners.tcl flow/spice.py \
        flow/cellflow.py $(RULES)
# Every MOS corner at three temperatures, for `make corners`.
CORNERS_ALL := flow/liberty/corners_all.tcl
# A DCO stage's characterization (char.py hands it to flow/liberty/dco_char.tcl).
DCO_CHAR := flow/liberty/dco_char.tcl flow/liberty/dco_arc.sp flow/liberty/dco_leak.sp flow/liberty/dco_tcap.sp flow/spec.tcl

.PHONY: all kit kitcheck cell liberty block block_timing tdc_line synth_block row_block test views clean abut_all corners \
        stage-1 stage-2 stage-3 stage-1-build stage-2-build stage-3-build $(CELLS:%=cell-%)

all: build/kitcheck/kitcheck.json $(CELLS:%=cell-%) build/lib/views.done $(FRESH)/reports/abut.md build/liberty/liberty.done \
     $(FRESH)/reports/liberty_check.md

# Every cell spec read before any flow step runs (a broken spec stops the build at once,
# its error naming the file, the line and the field).
CELL_SPECS := $(foreach c,$(CELLS),cells/$(c)/$(c).spec.tcl)
kit: build/specs.ok
	@flow/need_kit.sh
	@echo "kit: $$PDK_ROOT/ihp-sg13g2"

build/specs.ok: $(CELL_SPECS) flow/spec.tcl
	@mkdir -p $(@D)
	@for s in $(CELL_SPECS); do $(TCLSH) flow/spec.tcl $$s > /dev/null; done
	@touch $@

kitcheck: build/kitcheck/kitcheck.json

build/kitcheck/kitcheck.json: flow/kitcheck.py flow/kitcheck/nmos_idvg.sp flow/kitcheck/rppd.sp flow/kitcheck/targets.json flow/spice.py flow/kit.py | kit
	$(PY) flow/kitcheck.py --out build/kitcheck --report $(FRESH)/reports/kitcheck.md

cell: kit
	@test -n "$(CELL)" || { echo "make cell: name the cell, e.g. make cell CELL=thr_inv_x1" >&2; exit 2; }
	@test -d "cells/$(CELL)" || { echo "make cell: cells/$(CELL) does not exist" >&2; exit 2; }
	$(MAKE) --no-print-directory cell-$(CELL)

# A cell without devices is LVS-checked beside a sized cell (its spec's lvs_context).
lvs_context = $(foreach c,$(shell sed -n 's/^dict set spec lvs_context *//p' cells/$(1)/$(1).spec.tcl),build/$(c)/signoff.json cells/$(c)/$(c).cdl)

# Every cell: sign-off of the spec's chosen sizes (a DRC or LVS miss stops make there, naming
# the cell, the rule and the place), no likeness to any kit cell, its Liberty entries, then its
# views (LEF; Verilog, its specify delays from the cell's typical Liberty).
# A sized cell also: the kit reference through the same bench, the sizing loop (its table
# reports/loop/NAME.tsv; a test holds its choice equal to the spec's), and the report.
# Every file the repository keeps is written under $(FRESH)/ at its repository path.
define cell_rules
cell-$(1): build/$(1)/views.done build/$(1)/datasheet.done $(if $(filter $(1),$(SIZED)),$(FRESH)/reports/$(1).md build/$(1)/loop/loop.json) \
          $(if $(filter $(1),$(DECAP)),$(FRESH)/reports/$(1).md)

build/$(1)/signoff.json: cells/$(1)/$(1).spec.tcl cells/$(1)/$(1).tcl cells/$(1)/$(1).cdl $(wildcard cells/$(1)/$(1).ties.cdl) \
                         $(CELLFLOW) $(SIGNOFF) $(call lvs_context,$(1)) \
                         $(if $(filter $(1),$(DECAP)),$(DECAP_BENCH)) $(if $(filter $(1),$(DCO)),$(DCO_BENCH)) | kit
	$(PY) flow/cellflow.py signoff --cell $(1) --out build/$(1)

# The cell against every kit cell: an XOR of Activ, GatPoly and Metal1 that is empty in any
# of its mirror images stops make (specification, section 7).
build/$(1)/lookalike.json: build/$(1)/signoff.json $(LOOKALIKE) | kit
	$$(PYTHON_EXE) flow/lookalike/xor_kit.py --gds build/$(1)/$(1).gds --out $$@

build/$(1)/views.done: build/$(1)/signoff.json build/$(1)/lookalike.json build/liberty/$(1)/lib.done \
                       cells/$(1)/$(1).spec.tcl $(VIEWS) $(RULES)
	$(PY) flow/views.py cell --cell $(1) --build build/$(1) --lib build/liberty/$(1)/$(TT_LIB) --out $(FRESH)/cells/$(1)
	touch $$@

# Liberty entries of this cell at every corner; its ngspice runs spread over the cores. Its
# own Liberty files (build/liberty/NAME/lib/), of this cell alone, for its Verilog delays.
build/liberty/$(1)/char.done: build/$(1)/signoff.json cells/$(1)/$(1).spec.tcl $(CHAR) $(if $(filter $(1),$(DCO)),$(DCO_CHAR)) | kit
	$(PY) flow/liberty/char.py run --cell $(1) --out build/liberty/$(1)
	touch $$@

# The same at every corner of `make corners` (not in `make test`).
build/corners/$(1)/char.done: build/$(1)/signoff.json cells/$(1)/$(1).spec.tcl $(CHAR) $(CORNERS_ALL) \
                              $(if $(filter $(1),$(DCO)),$(DCO_CHAR)) | kit
	$(PY) flow/liberty/char.py run --cell $(1) --out build/corners/$(1) --corners $(CORNERS_ALL)
	touch $$@

build/liberty/$(1)/lib.done: build/liberty/$(1)/char.done flow/liberty/char.py flow/liberty/corners.tcl
	$(PY) flow/liberty/char.py merge --cells $(1) --in build/liberty --lib-dir build/liberty/$(1)/lib
	touch $$@

# The one-page datasheet: its numbers from the merged Liberty files' entries of this cell and
# its report (a PFD's also from its LEF view).
build/$(1)/datasheet.done: build/liberty/$(1)/char.done build/$(1)/signoff.json build/$(1)/views.done \
                           cells/$(1)/$(1).spec.tcl $(DATASHEET) \
                           $(if $(filter $(1),$(SIZED) $(DECAP)),$(FRESH)/reports/$(1).md) | build/liberty/liberty.done
	$(PY) flow/datasheet.py --cell $(1) --out $(FRESH)/cells/$(1) --lib $(FRESH)/$(TT_LIB) --lib $(FRESH)/$(SS_LIB) \
	    --lef $(FRESH)/cells/$(1)/$(1).lef $(if $(filter $(1),$(SIZED) $(DECAP)),--report $(FRESH)/reports/$(1).md)
	touch $$@

ifneq ($(filter $(1),$(DECAP)),)
build/$(1)/ref/reference.json: cells/$(1)/$(1).spec.tcl $(EXTRACT) $(DECAP_BENCH) flow/cellflow.py flow/report.py | kit
	$(PY) flow/cellflow.py reference --cell $(1) --out build/$(1)/ref

$(FRESH)/reports/$(1).md: build/$(1)/signoff.json build/$(1)/ref/reference.json $(DECAP_BENCH) flow/spec.tcl
	$(TCLSH) flow/decap.tcl report --cell $(1) --build build/$(1) --out $$@
endif

ifneq ($(filter $(1),$(SIZED)),)
build/$(1)/ref/bench/mos_tt/bench.json: cells/$(1)/$(1).spec.tcl $(EXTRACT) $(BENCH) flow/cellflow.py \
                                        $(if $(filter $(1),$(DCO)),$(DCO_BENCH)) | kit
	$(PY) flow/cellflow.py reference --cell $(1) --out build/$(1)/ref

build/$(1)/loop/loop.json: build/$(1)/ref/bench/mos_tt/bench.json cells/$(1)/$(1).tcl flow/loop.tcl $(CELLFLOW) \
                           $(if $(filter $(1),$(DCO)),$(DCO_BENCH))
	$(TCLSH) flow/loop.tcl $(1) $(FRESH)/reports/loop/$(1).tsv build/$(1)/loop build/$(1)/ref/bench/mos_tt/bench.json

ifneq ($(filter $(1),$(DCO)),)
$(FRESH)/reports/$(1).md: build/$(1)/signoff.json build/$(1)/ref/bench/mos_tt/bench.json build/$(1)/loop/loop.json flow/dco.tcl \
                 flow/gates.py flow/spec.tcl
	$(TCLSH) flow/dco.tcl report --cell $(1) --build build/$(1) --out $$@ --svg $(FRESH)/cells/$(1)/$(1).freq.svg
else
$(FRESH)/reports/$(1).md: build/$(1)/signoff.json build/$(1)/ref/bench/mos_tt/bench.json build/$(1)/loop/loop.json flow/report.py \
                 flow/pfd/report.py flow/gates.py
	$(PY) flow/report.py --cell $(1) --build build/$(1) --out $$@
endif
endif
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

# The merged library: lib/thrumline.{lef,v,cdl} (under $(FRESH)/) and build/lib/thrumline.gds.
build/lib/views.done: $(CELLS:%=build/%/views.done) $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) $(VIEWS)
	$(PY) flow/views.py lib --cells "$(CELLS)" --views $(FRESH)/cells --out $(FRESH)/lib --gds build/lib/$(LIB).gds
	touch $@

# Liberty: each cell characterized at every corner of flow/liberty/corners.tcl (in its cell
# rules), merged into lib/thrumline_<corner>_<vdd>V_<temp>C.lib (under $(FRESH)/).
liberty: build/liberty/liberty.done

build/liberty/liberty.done: $(CELLS:%=build/liberty/%/char.done) flow/liberty/char.py flow/liberty/char_pfd.py flow/liberty/corners.tcl
	$(PY) flow/liberty/char.py merge --cells "$(CELLS)" --in build/liberty --lib-dir $(FRESH)/lib
	touch $@

# Every MOS corner at three temperatures (specification, section 5.3; not in `make test`): each
# cell's Liberty entries at the corners of flow/liberty/corners_all.tcl (build/corners/CELL/),
# merged into one file per corner (build/corners/lib/thrumline_<corner>_1p20V_<temp>C.lib).
corners: build/corners/lib.done

build/corners/lib.done: $(CELLS:%=build/corners/%/char.done) flow/liberty/char.py $(CORNERS_ALL)
	$(PY) flow/liberty/char.py merge --cells "$(CELLS)" --in build/corners --lib-dir build/corners/lib --corners $(CORNERS_ALL)
	touch $@

# The independent check of the Liberty files (its own decks and parser, tests/independent/liberty/):
# sampled table points, capacitances, leakage, limits, re-simulated on the extracted cells
# (made by sign-off); reports/liberty_check.md.
# Two ngspice runs at a time; ss after tt.
LIBCHECK_SRC := $(wildcard tests/independent/liberty/*.py tests/independent/liberty/decks/*.sp)
LIBCHECK_NET := $(SIZED:%=build/%/signoff.json)

# The sequential cells, checked in the second stage (build/libcheck_seq/), keep those runs
# where their Liberty group and netlist are unchanged (--reuse).
build/libcheck/tt/check.json: build/liberty/liberty.done $(LIBCHECK_NET) $(LIBCHECK_SRC) build/libcheck_seq/tt/check.json | kit
	$(PY) tests/independent/liberty/check.py --lib $(FRESH)/$(TT_LIB) --corner mos_tt --out build/libcheck/tt --jobs 2 \
	    --reuse build/libcheck_seq/tt --reuse-lib build/liberty_seq/$(TT_LIB)

build/libcheck/ss/check.json: build/liberty/liberty.done $(LIBCHECK_NET) $(LIBCHECK_SRC) build/libcheck_seq/ss/check.json \
                              | build/libcheck/tt/check.json
	$(PY) tests/independent/liberty/check.py --lib $(FRESH)/$(SS_LIB) --corner mos_ss --out build/libcheck/ss --jobs 2 \
	    --reuse build/libcheck_seq/ss --reuse-lib build/liberty_seq/$(SS_LIB)

$(FRESH)/reports/liberty_check.md: build/libcheck/tt/check.json build/libcheck/ss/check.json tests/independent/liberty/lc_report.py
	$(PY) tests/independent/liberty/lc_report.py --out $@ build/libcheck/tt build/libcheck/ss

# The placement check by edge classes (specification, section 3.7; flow/abut/edges.tcl): the
# template's edge classes drawn as cells (every cell's sign-off compares its edge bands with
# them and runs the kit's DRC on it alone and beside each), every pair of classes in every
# placement of flow/abut/placements.tcl (abutted, in a row with its gaps filled, stacked and
# diagonal across each rail, bare and filled), and the library's verdict over both. It grows
# with the cells, not their pairs.
$(EDGE_CLASSES): flow/abut/edges.tcl flow/abut/classes.tcl flow/gen/layout.tcl $(RULES) template/thr_template.tcl | kit
	$(TCLSH) flow/abut/edges.tcl draw --out build/edge_classes

build/edge_classes/pairs/placements.json: $(EDGE_CLASSES) $(EDGES) | kit
	$(TCLSH) flow/abut/edges.tcl pairs --classes build/edge_classes --out build/edge_classes/pairs

build/abut_edges/edges.json: build/edge_classes/pairs/placements.json $(CELLS:%=build/%/signoff.json) flow/abut/edges.tcl
	$(TCLSH) flow/abut/edges.tcl library --classes build/edge_classes --pairs build/edge_classes/pairs/placements.json \
	    $(foreach c,$(CELLS),--cell $(c)=build/$(c)/edges/edges.json) --out $@

# The all-pairs check (not in `make test`; the check above stands for it): every ordered
# pair of cells, each with itself too, in every placement, with the library's fillers in the
# gaps; one DRC run, every marker mapped to its configuration. Its configurations grow with
# the square of the cells. The deck's two halves run at once (--mp 2).
FILLERS := $(filter thr_fill_%,$(CELLS))
abut_all: build/abut_all/abut.md

build/abut_all/placements.json: $(CELLS:%=build/%/signoff.json) $(ABUT) | kit build/abut_kit/placements.json
	$(TCLSH) flow/abut/placements.tcl --out build/abut_all --top thr_abut_all --mp 2 \
	    $(foreach c,$(CELLS),--gds build/$(c)/$(c).gds) $(foreach f,$(FILLERS),--filler-gds build/$(f)/$(f).gds)

build/abut_all/abut.md: build/abut_all/placements.json build/abut_kit/placements.json flow/abut/report.tcl
	$(TCLSH) flow/abut/report.tcl --ours build/abut_all/placements.json --kit build/abut_kit/placements.json --out $@

# The same configurations of kit cells with the kit's fillers, read from the kit's GDS and
# SITE: the reference our run is read beside (the two DRC runs never overlap).
KIT_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ABUT_KIT_CELLS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1
ABUT_KIT_FILLERS := sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
build/abut_kit/placements.json: $(ABUT) | kit
	$(TCLSH) flow/abut/placements.tcl --out build/abut_kit --top sg13g2_abut \
	    --lib $(KIT_STDCELL)/gds/sg13g2_stdcell.gds --cells "$(ABUT_KIT_CELLS)" --fillers "$(ABUT_KIT_FILLERS)" \
	    --site-lef $(KIT_STDCELL)/lef/sg13g2_stdcell.lef --site CoreSite

$(FRESH)/reports/abut.md: build/abut_edges/edges.json build/edge_classes/pairs/placements.json build/abut_kit/placements.json \
                         flow/abut/report.tcl
	$(TCLSH) flow/abut/report.tcl --edges build/abut_edges/edges.json --pairs build/edge_classes/pairs/placements.json \
	    --kit build/abut_kit/placements.json --out $@

# The synthesized block's own files (block/ holds them beside the chain's; see synth_block below).
SYNTH_SPEC := block/thr_encoder.spec.tcl
SYNTH_RTL := $(shell sed -n 's/^dict set spec rtl  *\(\S*\).*/\1/p' $(SYNTH_SPEC))

# The block: build/block/ (routed DEF, GDS, sign-off), reports/block.md.
BLOCK_STA := flow/block/sta.py flow/block/sta.tcl flow/block/rcx.tcl flow/block/sdf_tb.v
# The TDC line's own files (the block shares the rest of flow/block/ with it).
TDC_SPEC := block/thr_tdc_line.spec.tcl
TDC_ONLY := block/thr_tdc_line.v $(TDC_SPEC) flow/block/tdc_line.py flow/block/tdc_line_tran.sp flow/block/line_spec.tcl
# The first stage's block of the central cells (its own files; see row_block below).
ROW_SPEC := block/thr_row.spec.tcl
ROW_ONLY := block/thr_row.v $(ROW_SPEC) flow/block/row_block.tcl
block: build/block/block.json

build/block/block.json: build/lib/views.done $(CELLS:%=build/%/signoff.json) \
                        $(filter-out $(TDC_ONLY) $(ROW_ONLY) $(SYNTH_SPEC) $(SYNTH_RTL),$(wildcard block/*)) \
                        $(filter-out $(BLOCK_STA) $(TDC_ONLY) $(ROW_ONLY),$(wildcard flow/block/*)) \
                        $(SIGNOFF) $(EXTRACT) $(RULES) flow/spice.py flow/spec.tcl flow/logic.py template/thr_template.tcl | kit
	$(PY) flow/block/run.py --out build/block --report $(FRESH)/reports/block.md

# Its timing: OpenRCX parasitics, OpenSTA at every corner of block/thr_chain.spec.tcl, STA
# against the post-route ngspice run, SDF in an iverilog simulation; reports/block_timing.md.
block_timing: build/block_sta/block_sta.json

build/block_sta/block_sta.json: build/block/block.json build/liberty/liberty.done build/lib/views.done \
        block/thr_chain.spec.tcl flow/block/block_spec.tcl flow/block/settings.py $(BLOCK_STA) \
        flow/spec.tcl flow/gates.py flow/spice.py flow/kit.py | kit
	$(PY) flow/block/sta.py --block build/block --out build/block_sta --report $(FRESH)/reports/block_timing.md

# The TDC delay line: block/thr_tdc_line.v of the spec's stage cell (ours) and of its
# reference (the kit's), each placed and routed, signed off (DRC and LVS),
# extracted and run through flow/block/tdc_line_tran.sp at every corner of the spec; the
# FO1 floor of the kit inverter; build/tdc_line/tdc_line.json and reports/tdc_line.md.
# The two lines run at once under make -j2.
TDC_STAGE := $(shell sed -n 's/^dict set spec stage  *\([A-Za-z_0-9]*\).*/\1/p' $(TDC_SPEC))
TDC_FLOW := $(TDC_ONLY) flow/block/run.py flow/block/settings.py flow/block/pnr.tcl flow/block/stream.py \
            $(SIGNOFF) $(EXTRACT) $(RULES) flow/spice.py flow/spec.tcl flow/gates.py template/thr_template.tcl
tdc_line: build/tdc_line/tdc_line.json

build/tdc_line/ours/line.json: build/lib/views.done build/$(TDC_STAGE)/signoff.json $(TDC_FLOW) | kit
	$(PY) flow/block/tdc_line.py line --which ours --out build/tdc_line/ours

build/tdc_line/kit/line.json: $(TDC_FLOW) | kit
	$(PY) flow/block/tdc_line.py line --which kit --out build/tdc_line/kit

build/tdc_line/floor/floor.json: $(TDC_FLOW) | kit
	$(PY) flow/block/tdc_line.py floor --out build/tdc_line/floor

build/tdc_line/tdc_line.json: build/tdc_line/ours/line.json build/tdc_line/kit/line.json build/tdc_line/floor/floor.json \
                              flow/block/tdc_line.py flow/gates.py $(TDC_SPEC) | kit
	$(PY) flow/block/tdc_line.py report --ours build/tdc_line/ours --kit build/tdc_line/kit \
	    --floor build/tdc_line/floor --out $@ --report $(FRESH)/reports/tdc_line.md

# The synthesized block (specification, section 8.5): the RTL of its spec mapped by Yosys and
# ABC onto the typical Liberty, proven equal to the RTL through lib/thrumline.v, then placed,
# filled, routed, signed off (the block's steps: flow/block/run.py), extracted and timed at each
# run of the spec, one build folder per run (make -j runs them at once); reports/synth_block.md.
SYNTH_TOP := $(basename $(basename $(notdir $(SYNTH_SPEC))))
SYNTH_RUNS := $(shell $(TCLSH) flow/synth/synth_spec.tcl $(SYNTH_SPEC) runs)
SYNTH_FLOW := flow/synth/synth_block.tcl flow/synth/synth_spec.tcl flow/synth/sta_check.tcl flow/spec.tcl $(SYNTH_SPEC)
SYNTH_PNR := flow/block/run.py flow/block/settings.py flow/block/pnr.tcl flow/block/stream.py flow/block/rcx.tcl \
             flow/synth/sta.tcl $(SIGNOFF) $(RULES) flow/spec.tcl flow/logic.py template/thr_template.tcl
synth_block: build/synth_block/synth_block.json

build/synth_block/synth/synth.json: $(SYNTH_RTL) flow/synth/synth.tcl $(SYNTH_FLOW) build/liberty/liberty.done | kit
	$(TCLSH) flow/synth/synth_block.tcl synth $(SYNTH_SPEC) build/synth_block/synth

build/synth_block/equiv/equiv.json: build/synth_block/synth/synth.json flow/synth/equiv.tcl build/lib/views.done | kit
	$(TCLSH) flow/synth/synth_block.tcl equiv $(SYNTH_SPEC) build/synth_block/synth/$(SYNTH_TOP).v build/synth_block/equiv

$(SYNTH_RUNS:%=build/synth_block/%/run.json): build/synth_block/%/run.json: build/synth_block/synth/synth.json \
        build/lib/views.done build/liberty/liberty.done $(CELLS:%=build/%/signoff.json) $(SYNTH_FLOW) $(SYNTH_PNR) | kit
	$(TCLSH) flow/synth/synth_block.tcl run $(SYNTH_SPEC) $* build/synth_block/synth build/synth_block/$*

build/synth_block/synth_block.json: build/synth_block/synth/synth.json build/synth_block/equiv/equiv.json \
        $(SYNTH_RUNS:%=build/synth_block/%/run.json) flow/synth/report.tcl $(SYNTH_FLOW)
	$(TCLSH) flow/synth/synth_block.tcl report $(SYNTH_SPEC) build/synth_block $(FRESH)/reports/synth_block.md

$(VENV)/.done: requirements-test.txt | kit
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements-test.txt
	touch $@

# ---- CI stages (specification, section 8.1; flow/stages.tcl runs them in order and stops at
# the first that fails). Each stage builds its part, then runs its tests: its own test files,
# and the per-cell test files on its cells alone (pytest -k with the cells' names, which every
# per-cell test carries in its id). The last stage runs every test file but the first two
# stages' own.
# Stage 1, central: the kit check, the inverter, the tap and the fillers through sign-off and
# their views (LEF, Verilog, Liberty), and a routed block of them (block/thr_row.spec.tcl).
CENTRAL := $(filter thr_inv_x1 thr_tap $(FILLERS),$(CELLS))
# Stage 2, sequential: the sequential cells (a PFD: spec bench kind pfd) through sign-off, their
# Liberty arcs, and the independent check of those arcs alone (build/libcheck_seq/).
SEQUENTIAL := $(foreach c,$(CELLS),$(if $(shell grep -l '^dict set spec bench *{kind pfd' cells/$c/$c.spec.tcl),$c))
PYTEST := $(VENV)/bin/python -m pytest -q -rxXs --durations=10
# Test workers of the last stage: its files run at once, each file in one worker (its
# module fixtures and run folders stay its own).
TEST_JOBS ?= 2
# The per-cell test files (each test id carries its cell's name): sign-off and views, and the
# planted faults and damaged copies of each cell (tests/faults/), each in its cell's stage.
PERCELL_TESTS := tests/test_signoff.py tests/test_views.py tests/test_faults.py tests/test_lvs_damage.py tests/test_ties_lvs.py
STAGE1_TESTS := tests/test_stages.py tests/test_kitcheck.py tests/test_template.py tests/test_rules.py tests/test_row_block.py \
                tests/test_faults_list.py
STAGE2_TESTS := tests/test_sequential.py
empty :=
space := $(empty) $(empty)
cells_k = $(subst $(space), or ,$(strip $(1)))

row_block: build/row_block/row_block.json

build/row_block/row_block.json: $(ROW_ONLY) $(CENTRAL:%=build/%/views.done) $(CENTRAL:%=build/%/signoff.json) \
        flow/block/run.py flow/block/settings.py flow/block/pnr.tcl flow/block/stream.py flow/common.tcl \
        $(SIGNOFF) $(RULES) template/thr_template.tcl | kit
	$(TCLSH) flow/block/row_block.tcl $(ROW_SPEC) build/row_block --views $(FRESH)/cells

build/liberty_seq/lib.done: $(SEQUENTIAL:%=build/liberty/%/char.done) flow/liberty/char.py flow/liberty/corners.tcl
	$(PY) flow/liberty/char.py merge --cells "$(SEQUENTIAL)" --in build/liberty --lib-dir build/liberty_seq/lib
	touch $@

build/libcheck_seq/%/check.json: build/liberty_seq/lib.done $(SEQUENTIAL:%=build/%/signoff.json) $(LIBCHECK_SRC) | kit
	$(PY) tests/independent/liberty/check.py --lib build/liberty_seq/lib/thrumline_$*_1p20V_27C.lib \
	    --corner mos_$* --out build/libcheck_seq/$* --jobs 2

stage-1-build: build/kitcheck/kitcheck.json $(CENTRAL:%=build/%/views.done) build/row_block/row_block.json $(VENV)/.done
stage-2-build: $(SEQUENTIAL:%=build/%/views.done) build/libcheck_seq/tt/check.json build/libcheck_seq/ss/check.json
stage-3-build: all block block_timing tdc_line synth_block

stage-1: stage-1-build
	$(PYTEST) $(STAGE1_TESTS)
	$(PYTEST) -n $(TEST_JOBS) --dist loadfile $(PERCELL_TESTS) -k "$(call cells_k,$(CENTRAL))"

stage-2: stage-2-build
	$(PYTEST) $(STAGE2_TESTS)
	$(PYTEST) -n $(TEST_JOBS) --dist loadfile $(PERCELL_TESTS) -k "$(call cells_k,$(SEQUENTIAL))"

# The last stage: every other test file, then the per-cell files on the cells the first two
# stages did not test.
stage-3: stage-3-build
	$(PYTEST) -n $(TEST_JOBS) --dist loadfile tests $(foreach f,$(STAGE1_TESTS) $(STAGE2_TESTS) $(PERCELL_TESTS),--ignore=$(f))
	$(PYTEST) -n $(TEST_JOBS) --dist loadfile $(PERCELL_TESTS) -k "not ($(call cells_k,$(CENTRAL) $(SEQUENTIAL)))"

test:
	+$(TCLSH) flow/stages.tcl run --make "$(MAKE)"

# The fresh views and reports into the repository, for a commit (README, "Adding a cell").
views: all block block_timing tdc_line synth_block
	cp -R $(FRESH)/. .

clean:
	rm -rf build
