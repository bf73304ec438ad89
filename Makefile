# Idivex: `make` builds every cell and view and writes reports/;
# `make test` is the CI check (ends with "N passed, N failed").
SHELL := /bin/bash
# a bare `make` runs as many steps at once as the machine has cores
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc 2>/dev/null || echo 2)
endif
export PDK := ihp-sg13g2
FLOW  := tclsh tcl/flow.tcl
B     := build

# Row cells, in dependency order (tcl/sizes.tcl says which cell uses which).
LIBCELLS := idx_tap idx_fill_1 idx_fill_4 idx_rload idx_tail idx_pair idx_bleed idx_latch idx_efbuf idx_ef idx_bias idx_div2
# the rival dividers of issue 8 and their own leaf cells (not in the Liberty views)
RIVALS := idx_latch_row idx_div2_row idx_pair_sp idx_latch_sp idx_div2_sp idx_latch_cs idx_div2_cs idx_latch_rd idx_div2_rd
CELLS := $(LIBCELLS) $(RIVALS)
# Steps every cell passes; a step's stamp exists only if it passed.
STEPS := layout gds drc ext lvs lef bench

# (tcl/sizes.tcl is read through each cell's build/CELL/sizes.txt and
# build/CELL/CELL.sch.spice, which change only when a size the cell reads
# does: a size reruns the cells that read it and what uses them)
LIBTCL := tcl/flow.tcl tcl/pitch.tcl tcl/layout.tcl tcl/schematic.tcl
TECH   := $(B)/tech/magic/.stamp
FIX    := tech/fix_gds.py $(wildcard tech/gdsfix/*.py)

.PHONY: all build-all test tech views reports clean see compare sens
.DELETE_ON_ERROR:
# every stamp is kept: make deletes the stamps it reaches only through a
# pattern rule (a divider's figures for its curves), and would rerun them
# (not .SECONDARY, under which `make -o` still remakes what depends on the
# file: tests/sizechange.tcl rerun names unchanged size lists so)
.NOTINTERMEDIATE:

# make: every view and report, then one block: what ran, passed and failed
# (cell and step), the time and the not-yet-met count (tcl/summary.tcl);
# the whole output is in build/make.log
all:
	@mkdir -p $(B); start=$$(date +%s); \
	$(MAKE) --no-print-directory build-all 2>&1 | tee $(B)/make.log; rc=$${PIPESTATUS[0]}; \
	tclsh tcl/summary.tcl make $$start $$rc $(B)/make.log
build-all: views reports

tech: $(TECH)
$(TECH): tech/magic/mktech.sh $(wildcard tech/magic/patches/*.patch)
	@command -v patch >/dev/null || { echo "make: the 'patch' tool is missing (apt-get install patch)"; exit 1; }
	tech/magic/mktech.sh $(B)/tech/magic
	@touch $@

# uses CELL -> the cells it instantiates (from tcl/sizes.tcl); all_uses:
# every cell below it
uses = $(shell tclsh tcl/uses.tcl $(1))
all_uses = $(shell tclsh tcl/uses.tcl -all $(1))

define CELL_RULES
# the sizes the cell reads and its filled-in schematic (tcl/schematic.tcl):
# their recipes run whenever a source is newer, and rewrite the file only
# when its text changes, so what depends on them reruns only then
$(B)/$(1)/sizes.txt: tcl/sizes.tcl tcl/schematic.tcl cells/$(1)/layout.tcl $(wildcard cells/$(1)/bench.tcl) cells/$(1)/$(1).spice
	@$(FLOW) sizes $(1)
$(B)/$(1)/$(1).sch.spice: tcl/sizes.tcl tcl/schematic.tcl $(foreach c,$(1) $(call all_uses,$(1)),cells/$(c)/$(c).spice)
	@$(FLOW) sch $(1)
# (a cell that places leaf cells reads only their .mag files; several Magic
# runs may read one .mag at once, and no two folders hold one cell name:
# idx::mag_base in tcl/flow.tcl)
$(B)/$(1)/layout.ok: cells/$(1)/layout.tcl $(LIBTCL) $(TECH) $(B)/$(1)/sizes.txt $(foreach u,$(call uses,$(1)),$(B)/$(u)/layout.ok)
	$(FLOW) layout $(1) && touch $$@
$(B)/$(1)/gds.ok: $(B)/$(1)/layout.ok $(FIX)
	$(FLOW) gds $(1) && touch $$@
$(B)/$(1)/drc.ok: $(B)/$(1)/gds.ok
	$(FLOW) drc $(1) && touch $$@
$(B)/$(1)/ext.ok: $(B)/$(1)/layout.ok tcl/rcx.tcl
	$(FLOW) ext $(1) && touch $$@
$(B)/$(1)/lvs.ok: $(B)/$(1)/ext.ok $(B)/$(1)/gds.ok $(B)/$(1)/$(1).sch.spice
	$(FLOW) lvs $(1) && touch $$@
$(B)/$(1)/lef.ok: $(B)/$(1)/layout.ok
	$(FLOW) lef $(1) && touch $$@
# (the bench after LVS: a netlist that is not the schematic's is not
# measured, and a size change that fails LVS fails there first)
$(B)/$(1)/bench.ok: $(B)/$(1)/ext.ok $(B)/$(1)/lvs.ok $(wildcard cells/$(1)/bench.tcl) $(B)/$(1)/$(1).sch.spice $(B)/$(1)/sizes.txt
	$(FLOW) bench $(1) && touch $$@
# the cell and every cell it places passed DRC, both LVS and the bench:
# only then are its committed views rewritten
$(B)/$(1)/pass.ok: $(B)/$(1)/drc.ok $(B)/$(1)/lvs.ok $(B)/$(1)/bench.ok $(foreach u,$(call uses,$(1)),$(B)/$(u)/pass.ok)
	@touch $$@
$(B)/$(1)/magcheck.ok: $(B)/$(1)/layout.ok $(B)/$(1)/lef.ok $(wildcard cells/$(1)/mag/*.mag)
	$(FLOW) magcheck $(1) && touch $$@
$(B)/$(1)/store.ok: $(B)/$(1)/pass.ok $(B)/$(1)/layout.ok $(B)/$(1)/lef.ok
	$(FLOW) store $(1) && touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

STAMPS := $(foreach c,$(CELLS),$(foreach s,$(STEPS),$(B)/$(c)/$(s).ok))

# make: every view, the committed .mag and LEF refreshed, the reports written.
LIBERTY := lib/idivex_typ_3p00V_27C.lib lib/idivex_slow_3p00V_27C.lib
views: $(STAMPS) $(foreach c,$(CELLS),$(B)/$(c)/store.ok) $(LIBERTY) verilog/idivex.v

# timing views, characterised from the RC-extracted netlists (tcl/liberty.tcl)
lib/idivex_%_3p00V_27C.lib: $(foreach c,$(LIBCELLS),$(B)/$(c)/pass.ok $(B)/$(c)/ext.ok $(B)/$(c)/lef.ok) $(B)/idx_tail/sizes.txt tcl/liberty.tcl $(LIBTCL)
	tclsh tcl/liberty.tcl $*
verilog/idivex.v: $(LIBERTY) tcl/verilog.tcl
	tclsh tcl/verilog.tcl

# make see: critical charge per HBT of the divider core, each through the
# time-step gate, and the map of the most sensitive one (tcl/see.tcl)
SEE := $(B)/idx_div2/see/all_typ.ok
see: $(SEE)
$(B)/idx_div2/see/all_typ.ok: $(B)/idx_div2/pass.ok $(B)/idx_div2/ext.ok tcl/see.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/see.tcl all idx_div2 && touch $@

# ATTR: where the divider's time goes (tcl/divider.tcl attr)
ATTR := cells rshort idx_div2 idx_latch idx_ef idx_bias
DIV := $(foreach c,typ slow,$(foreach v,ext sch,$(B)/idx_div2/div/toggle_$(c)_$(v).ok $(B)/idx_div2/div/figures_$(c)_$(v).ok)) \
       $(foreach g,$(ATTR),$(B)/idx_div2/div/attr_$(g).ok) \
       $(B)/sg13g2_dfrbp_1/typ.ok $(B)/sg13g2_dfrbp_1/slow.ok
# make sens: the input sensitivity curves (tcl/sens.tcl), typ and slow,
# RC-extracted; they span each divider's range up to its maximum toggle
# rate and mark twice its self-oscillation frequency
SENSCELLS := idx_div2 idx_div2_row
# the commit whose README figures the changes block compares with (the
# library on Magic's own RC netlist, before tcl/rcx.tcl: issue 17)
BASELINE := b76fdba
# (one target a divider: a change to one reruns its curves only)
SENS := $(foreach c,$(SENSCELLS),$(B)/sens/$(c).ok)
sens: $(SENS)
$(B)/sens/%.ok: $(B)/%/div/toggle_typ_ext.ok $(B)/%/div/toggle_slow_ext.ok $(B)/%/div/figures_typ_ext.ok $(B)/%/div/figures_slow_ext.ok tcl/sens.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/sens.tcl run $* && touch $@

reports: views $(DIV) $(SEE) compare $(SENS)
	tclsh tcl/liblef.tcl $(CELLS)
	tclsh tcl/report.tcl $(CELLS)
	tclsh tcl/divtable.tcl idx_div2
	tclsh tcl/rcx.tcl report $(CELLS)
	tclsh tests/sta.tcl --report
	tclsh tcl/sens.tcl report $(SENSCELLS)
	tclsh tcl/notyetmet.tcl write
	tclsh tcl/changes.tcl $(BASELINE)


# divider measurements: one make target per divider, corner and netlist,
# run in parallel (TOGGLE_CELL: the search range when not 10..200 GHz)
DIVIDERS := idx_div2 idx_div2_row idx_div2_sp idx_div2_cs idx_div2_rd
TOGGLE_idx_div2_rd := 20 60
define DIV_RULES
$(B)/$(1)/div/toggle_%.ok: $(B)/$(1)/ext.ok tcl/divider.tcl $(B)/$(1)/$(1).sch.spice
	@mkdir -p $$(@D)
	tclsh tcl/divider.tcl toggle $(1) $$(word 1,$$(subst _, ,$$*)) $$(word 2,$$(subst _, ,$$*)) $(TOGGLE_$(1)) && touch $$@
$(B)/$(1)/div/figures_%.ok: $(B)/$(1)/ext.ok tcl/divider.tcl $(B)/$(1)/$(1).sch.spice
	@mkdir -p $$(@D)
	tclsh tcl/divider.tcl figures $(1) $$(word 1,$$(subst _, ,$$*)) $$(word 2,$$(subst _, ,$$*)) && touch $$@
endef
$(foreach c,$(DIVIDERS),$(eval $(call DIV_RULES,$(c))))
$(B)/idx_div2/div/attr_%.ok: $(B)/idx_div2/ext.ok tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/divider.tcl attr idx_div2 $* && touch $@

# make compare: the rivals side by side (tcl/compare.tcl). The critical-
# charge runs go one divider at a time: each fills every core with ngspice.
CMPQ := $(foreach c,$(DIVIDERS),$(B)/$(c)/see/compare_typ.ok)
$(B)/%/see/compare_typ.ok: $(B)/%/ext.ok $(B)/%/gds.ok tcl/see.tcl tcl/compare.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/compare.tcl qcrit $* && touch $@
$(B)/idx_div2/see/compare_typ.ok: | $(SEE)
$(B)/idx_div2_row/see/compare_typ.ok: | $(B)/idx_div2/see/compare_typ.ok
$(B)/idx_div2_sp/see/compare_typ.ok: | $(B)/idx_div2_row/see/compare_typ.ok
$(B)/idx_div2_cs/see/compare_typ.ok: | $(B)/idx_div2_sp/see/compare_typ.ok
$(B)/idx_div2_rd/see/compare_typ.ok: | $(B)/idx_div2_cs/see/compare_typ.ok
CMP := $(CMPQ) $(foreach c,$(DIVIDERS),$(B)/$(c)/div/toggle_typ_ext.ok $(B)/$(c)/div/toggle_slow_ext.ok $(B)/$(c)/div/figures_typ_ext.ok \
       $(B)/$(c)/lef.ok $(B)/$(c)/pass.ok) $(B)/idx_latch/sizes.txt $(B)/idx_tail/sizes.txt
compare: $(CMP)
	tclsh tcl/compare.tcl table

$(B)/sg13g2_dfrbp_1/%.ok: tcl/dfrbp.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/dfrbp.tcl $* && touch $@

include block/block.mk

# make kpex: klayout-pex (2.5D, RC) extracts idx_latch and idx_div2 from
# their GDS in its own venv (KPEX_VENV, outside the tree: tech/kpex/requirements.txt,
# a Python 3.12 from KPEX_PYTHON or PATH), and tcl/kpex.tcl measures its
# netlist and build/CELL/CELL.rc.spice side by side into reports/kpex.md
# (issue 17 item 6). Not part of make test or CI. A new rc.spice (ext.ok)
# reruns the comparison.
KPEX_CELLS := idx_latch idx_div2
KPEX_TECH := $(B)/kpex/ihp-sg13g2_tech.pb.json
KPEX_TOG := $(foreach k,typ slow,$(B)/idx_div2/div/toggle_$(k)_kpex.ok)
.PHONY: kpex
kpex: $(B)/kpex/compare.ok
# the venv lives outside the tree (klayout-pex carries other kits' tech
# data, which the project must not hold): KPEX_VENV, else the user's cache
export KPEX_VENV ?= $(if $(XDG_CACHE_HOME),$(XDG_CACHE_HOME),$(HOME)/.cache)/idivex-kpex/venv
$(B)/kpex/venv.ok: tech/kpex/mkvenv.sh tech/kpex/requirements.txt
	@mkdir -p $(@D)
	sh tech/kpex/mkvenv.sh $(KPEX_VENV) tech/kpex/requirements.txt && touch $@
# the tech JSON fixed on a copy (tech/kpex/techfix.py says why per change)
$(KPEX_TECH): $(B)/kpex/venv.ok tech/kpex/techfix.py
	$(KPEX_VENV)/bin/python tech/kpex/techfix.py $@
# (the pins come in build/CELL/CELL.rc.spice's order, so a new rc.spice
# reruns the extraction; the netlist is rewritten only when its text
# changes, and only then reruns the toggle rates on it)
define KPEX_RULES
$(B)/$(1)/kpex.ok: $(B)/$(1)/gds.ok $(B)/$(1)/ext.ok $(B)/$(1)/$(1).sch.spice $(KPEX_TECH) tech/kpex/run_kpex.py tcl/kpex.tcl tcl/spiceflat.tcl
	tclsh tcl/kpex.tcl extract $(1) && touch $$@
$(B)/$(1)/$(1).kpex.spice: $(B)/$(1)/kpex.ok ;
endef
$(foreach c,$(KPEX_CELLS),$(eval $(call KPEX_RULES,$(c))))
$(KPEX_TOG): $(B)/idx_div2/div/toggle_%_kpex.ok: $(B)/idx_div2/idx_div2.kpex.spice tcl/divider.tcl $(B)/idx_div2/idx_div2.sch.spice
	@mkdir -p $(@D)
	tclsh tcl/divider.tcl toggle idx_div2 $* kpex && touch $@
$(B)/kpex/compare.ok: $(foreach c,$(KPEX_CELLS),$(B)/$(c)/kpex.ok $(B)/$(c)/$(c).kpex.spice $(B)/$(c)/ext.ok $(B)/$(c)/sizes.txt) $(KPEX_TOG) \
                      $(foreach k,typ slow,$(B)/idx_div2/div/toggle_$(k)_ext.ok) tcl/kpex.tcl tcl/liberty.tcl tcl/spiceflat.tcl
	tclsh tcl/kpex.tcl compare && touch $@

# make test: rebuild from source, check every step, the committed .mag and
# LEF, the device XOR, the abutment array, the pitch and the damaged copies.
CHECKS := $(STAMPS) $(foreach c,$(CELLS),$(B)/$(c)/magcheck.ok) \
          $(B)/tests/xor.ok $(B)/tests/array.ok $(B)/tests/pitch.ok \
          $(B)/tests/damage_drc.ok $(B)/tests/damage_lvs.ok $(B)/tests/badinput.ok \
          $(B)/tests/damage_swap.ok $(B)/tests/damage_cut.ok $(B)/tests/damage_control.ok \
          $(B)/tests/nokit.ok $(B)/tests/nokit_self.ok \
          $(B)/tests/damage_crosscut.ok $(B)/tests/lefcheck.ok $(B)/tests/lefcheck_damage.ok \
          $(B)/tests/verilog.ok $(B)/tests/sta.ok $(B)/tests/liblef.ok \
          $(B)/tests/libcheck.ok $(B)/tests/libcheck_damage.ok \
          $(B)/tests/libeq.ok $(B)/tests/libeq_damage.ok \
          $(B)/tests/see_bad.ok $(B)/tests/see_proofs.ok $(B)/tests/see_gate.ok $(B)/tests/see_gatereal.ok \
          $(B)/block/block.ok $(B)/tests/block_swap.ok $(B)/tests/block_gap.ok $(B)/tests/block_rules.ok \
          $(B)/tests/spacing.ok $(B)/tests/spacing_damage.ok $(B)/tests/damage_cspaths.ok \
          $(B)/tests/damage_rdcouple.ok $(B)/tests/damage_rdcut.ok $(B)/tests/damage_icmax.ok \
          $(B)/tests/damage_dupcell.ok \
          $(foreach k,typ slow,$(foreach v,ext sch,$(B)/idx_div2/div/toggle_$(k)_$(v).ok)) $(B)/tests/sens_spot.ok \
          $(B)/tests/sens_spot_damage.ok \
          $(B)/tests/vce_damage.ok $(B)/tests/steady_damage.ok $(B)/tests/sens_lock.ok \
          $(B)/tests/sizechange_lvs.ok $(B)/tests/sizechange_rerun.ok $(B)/tests/sizechange_untracked.ok \
          $(B)/tests/sizechange_rerundamage.ok $(B)/tests/sizechange_readguard.ok $(B)/tests/tree_damage.ok \
          $(foreach t,pins ctotal paths ckq,$(B)/tests/rcx_$(t).ok $(B)/tests/rcx_$(t)_damage.ok) $(B)/tests/rcx_cut.ok \
          $(B)/tests/rcx_report.ok $(B)/tests/rcx_report_damage.ok
# after every check: the not-yet-met file against the brief, the map
# (tests/brief.tsv) and what passed in this run, then its damaged copies
NYM := $(B)/tests/notyetmet.ok $(B)/tests/notyetmet_damage.ok
# and last, that the run wrote no file of the tree: git status and the
# diff of the work tree as they were before it (tests/tree.tcl)
TREE := $(B)/tests/tree.ok
test:
	@rm -rf $(B)/tests; mkdir -p $(B)/tests
	@start=$$(date +%s); tclsh tests/tree.tcl snap $(B)/tests/tree.before; \
	$(MAKE) -k --no-print-directory $(CHECKS) 2>&1 | tee $(B)/tests/make.log; \
	tclsh tcl/notyetmet.tcl check $(CHECKS) && touch $(B)/tests/notyetmet.ok; \
	tclsh tcl/notyetmet.tcl damage $(CHECKS) && touch $(B)/tests/notyetmet_damage.ok; \
	tclsh tests/tree.tcl snap $(B)/tests/tree.after; \
	tclsh tests/tree.tcl check $(B)/tests/tree.before $(B)/tests/tree.after && touch $(TREE); \
	echo "make test: $$(( $$(date +%s) - start )) s"; \
	tclsh tcl/summary.tcl test $$start $(CHECKS) $(NYM) $(TREE)

# the divider's gates, each shown to act just past its limit: a clock
# common mode putting the worst clock-pair VCE 10 mV over the limit must
# fail the VCE check (and 10 mV under it pass); a reading with no settling
# window from the balanced start must disagree with the steady-state one;
# a free-running divider must fail the lock criterion
$(B)/tests/vce_damage.ok: $(B)/idx_div2/bench.ok tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/divider.tcl vcedamage idx_div2 && touch $@
$(B)/tests/steady_damage.ok: $(B)/idx_div2/div/toggle_typ_ext.ok tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/divider.tcl steady idx_div2 typ ext && touch $@
$(B)/tests/sens_lock.ok: $(B)/idx_div2/div/figures_typ_ext.ok tcl/sens.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tcl/sens.tcl lock && touch $@
# the committed input-sensitivity curves (reports/sens.md, make sens) at
# spot points: each curve's low end and its least amplitude at three
# frequencies, each right to one resolution step, and the nominal
# amplitude dividing at every frequency of the curve (no hole)
$(B)/tests/sens_spot.ok: $(foreach c,$(SENSCELLS),$(B)/$(c)/ext.ok) tcl/sens.tcl tcl/divider.tcl reports/sens.md
	@mkdir -p $(@D)
	tclsh tcl/sens.tcl spot $(SENSCELLS) && touch $@
# copies of reports/sens.md with idx_div2's low end or its least amplitude at
# the top frequency one step (and 0.2 mV) past the bracket, each way: caught
$(B)/tests/sens_spot_damage.ok: $(B)/idx_div2/ext.ok tcl/sens.tcl tcl/divider.tcl reports/sens.md
	@mkdir -p $(@D)
	tclsh tcl/sens.tcl spotdamage && touch $@

# the RC-extracted netlists (tests/rcx.tcl): terminals on their nets'
# networks, the capacitance of the C-only run, the stated path resistances,
# the latch's CK->Q slowed by its resistors, a cut via array seen; each
# with its damaged twin
RCX_DEPS := tests/rcx.tcl tcl/rcx.tcl tcl/pitch.tcl
$(B)/tests/rcx_pins.ok $(B)/tests/rcx_ctotal.ok: $(foreach c,$(CELLS),$(B)/$(c)/ext.ok) $(RCX_DEPS)
	@mkdir -p $(@D)
	tclsh tests/rcx.tcl $(patsubst rcx_%.ok,%,$(@F)) $(CELLS) && touch $@
$(B)/tests/rcx_paths.ok $(B)/tests/rcx_ckq.ok $(B)/tests/rcx_cut.ok: $(B)/idx_latch/ext.ok $(B)/idx_div2/ext.ok $(RCX_DEPS)
	@mkdir -p $(@D)
	tclsh tests/rcx.tcl $(patsubst rcx_%.ok,%,$(@F)) && touch $@
# the committed reports/rcx.md and README block as this build gives them
# (read as committed: never a prerequisite)
$(B)/tests/rcx_report.ok $(B)/tests/rcx_report_damage.ok: $(foreach c,$(CELLS),$(B)/$(c)/ext.ok) $(RCX_DEPS)
	@mkdir -p $(@D)
	tclsh tcl/rcx.tcl $(if $(findstring damage,$(@F)),damage,check) $(CELLS) && touch $@
$(B)/tests/rcx_%_damage.ok: $(B)/idx_latch/ext.ok $(B)/idx_div2/ext.ok $(RCX_DEPS)
	@mkdir -p $(@D)
	tclsh tests/rcx.tcl $* --damage && touch $@

# a size change in a scratch copy of the tree (tests/sizechange.tcl): one
# that fails LVS names the mismatch and writes no tracked file; one that
# passes reruns exactly what reads it; a view git does not track fails
$(B)/tests/sizechange_lvs.ok $(B)/tests/sizechange_rerun.ok $(B)/tests/sizechange_rerundamage.ok: $(STAMPS) tests/sizechange.tcl Makefile
	@mkdir -p $(@D)
	tclsh tests/sizechange.tcl $(subst sizechange_,,$(basename $(@F))) && touch $@
$(B)/tests/sizechange_untracked.ok: $(B)/idx_rload/layout.ok $(B)/idx_rload/lef.ok tests/sizechange.tcl
	@mkdir -p $(@D)
	tclsh tests/sizechange.tcl untracked && touch $@
$(B)/tests/sizechange_readguard.ok: tests/sizechange.tcl tcl/schematic.tcl tcl/sizes.tcl
	@mkdir -p $(@D)
	tclsh tests/sizechange.tcl readguard && touch $@
# the tree check's damaged cases: a rewritten, a new and a staged file
$(B)/tests/tree_damage.ok: tests/tree.tcl
	@mkdir -p $(@D)
	tclsh tests/tree.tcl damage && touch $@

$(B)/tests/xor.ok: $(foreach c,$(CELLS),$(B)/$(c)/gds.ok) tests/xor.tcl tech/device_xor.py
	@mkdir -p $(@D)
	tclsh tests/xor.tcl $(CELLS) && touch $@
$(B)/tests/array.ok: $(foreach c,$(CELLS),$(B)/$(c)/gds.ok $(B)/$(c)/lef.ok) tests/array.tcl tests/cases/array.py
	@mkdir -p $(@D)
	tclsh tests/array.tcl && touch $@
$(B)/tests/pitch.ok: $(foreach c,$(CELLS),$(B)/$(c)/bench.ok $(B)/$(c)/lef.ok) tests/pitch.tcl
	@mkdir -p $(@D)
	tclsh tests/pitch.tcl $(CELLS) && touch $@
$(B)/tests/damage_drc.ok: $(B)/idx_rload/drc.ok tests/damage.tcl tests/cases/damage_m1_space.py
	@mkdir -p $(@D)
	tclsh tests/damage.tcl drc && touch $@
$(B)/tests/damage_lvs.ok: $(B)/idx_rload/lvs.ok tests/damage.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl lvs && touch $@

$(B)/tests/damage_crosscut.ok: $(B)/idx_div2/lvs.ok $(B)/idx_div2/ext.ok tests/damage.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl crosscut && touch $@
$(B)/tests/lefcheck.ok: $(foreach c,$(CELLS),$(B)/$(c)/magcheck.ok) tests/lefcheck.tcl
	@mkdir -p $(@D)
	tclsh tests/lefcheck.tcl $(CELLS) && touch $@
$(B)/tests/lefcheck_damage.ok: $(B)/idx_div2/magcheck.ok tests/lefcheck.tcl
	@mkdir -p $(@D)
	tclsh tests/lefcheck.tcl --damage idx_div2 && touch $@
$(B)/tests/spacing.ok: $(B)/idx_div2_sp/gds.ok tests/spacing.tcl tests/cases/spacing.py
	@mkdir -p $(@D)
	tclsh tests/spacing.tcl && touch $@
$(B)/tests/spacing_damage.ok: $(B)/idx_div2_row/gds.ok tests/spacing.tcl tests/cases/spacing.py
	@mkdir -p $(@D)
	tclsh tests/spacing.tcl --damage && touch $@
$(B)/tests/damage_cspaths.ok: $(B)/idx_latch_cs/lvs.ok tests/damage.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl cspaths && touch $@
$(B)/tests/damage_rdcouple.ok: $(B)/idx_latch_rd/lvs.ok tests/damage.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl rdcouple && touch $@
$(B)/tests/damage_rdcut.ok: $(B)/idx_div2_rd/lvs.ok $(B)/idx_div2_rd/ext.ok tests/damage.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl rdcut && touch $@
$(B)/tests/damage_icmax.ok: $(B)/idx_latch/ext.ok $(B)/idx_bias/ext.ok cells/idx_latch/bench.tcl tests/damage.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl icmax && touch $@
$(B)/tests/damage_dupcell.ok: $(foreach c,idx_latch_rd $(call uses,idx_latch_rd),$(B)/$(c)/layout.ok) tests/damage.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl dupcell && touch $@
$(B)/tests/damage_%.ok: $(B)/idx_latch/lvs.ok tests/damage.tcl
	@mkdir -p $(@D)
	tclsh tests/damage.tcl $* && touch $@
$(B)/tests/nokit.ok: $(foreach c,$(CELLS),$(B)/$(c)/gds.ok) tests/nokit.tcl tests/cases/nokit.py
	@mkdir -p $(@D)
	tclsh tests/nokit.tcl $(CELLS) && touch $@
$(B)/tests/nokit_self.ok: tests/nokit.tcl tests/cases/nokit.py
	@mkdir -p $(@D)
	tclsh tests/nokit.tcl --selftest && touch $@
# the committed timing views (make rewrites them; the test reads them as committed)
$(B)/tests/verilog.ok: tests/verilog.tcl
	@mkdir -p $(@D)
	tclsh tests/verilog.tcl && touch $@
$(B)/tests/sta.ok: tests/sta.tcl reports/sta.txt
	@mkdir -p $(@D)
	tclsh tests/sta.tcl && touch $@
$(B)/tests/libcheck.ok: $(B)/idx_latch/ext.ok $(B)/idx_efbuf/ext.ok $(B)/idx_ef/ext.ok $(B)/idx_div2/ext.ok tests/libcheck.tcl tcl/liberty.tcl
	@mkdir -p $(@D)
	tclsh tests/libcheck.tcl && touch $@
$(B)/tests/libcheck_damage.ok: $(B)/idx_latch/ext.ok tests/libcheck.tcl
	@mkdir -p $(@D)
	tclsh tests/libcheck.tcl --damage && touch $@
# the committed Liberty files and Verilog equal the ones characterised afresh
# from this build's extracted netlists (into build/tests/libeq/, both
# corners one after the other in one pool of ngspice runs)
LIBEQ_DEPS := $(foreach c,$(LIBCELLS),$(B)/$(c)/ext.ok $(B)/$(c)/lef.ok) tcl/liberty.tcl tcl/verilog.tcl tcl/libdiff.tcl tests/libeq.tcl $(LIBTCL) $(B)/idx_tail/sizes.txt
$(B)/tests/libeq/gen.ok: $(LIBEQ_DEPS)
	@mkdir -p $(@D)
	tclsh tests/libeq.tcl --gen && touch $@
# (the committed files are read as committed: never prerequisites here, or
# make would rewrite them before the comparison)
$(B)/tests/libeq.ok: $(B)/tests/libeq/gen.ok
	tclsh tests/libeq.tcl && touch $@
$(B)/tests/libeq_damage.ok: $(B)/tests/libeq/gen.ok
	tclsh tests/libeq.tcl --damage && touch $@
$(B)/tests/liblef.ok: $(foreach c,$(CELLS),$(B)/$(c)/magcheck.ok) tcl/liblef.tcl
	@mkdir -p $(@D)
	tclsh tcl/liblef.tcl --check $(CELLS) && touch $@
$(B)/tests/see_%.ok: $(B)/idx_div2/ext.ok tests/see.tcl tcl/see.tcl tcl/divider.tcl
	@mkdir -p $(@D)
	tclsh tests/see.tcl $* && touch $@
# the bad-input cases assert that no strike netlist appears in
# build/idx_div2/see, where the proofs and the time-step gate's ngspice
# case write theirs (and share the strike-free run): one at a time
$(B)/tests/see_gatereal.ok: | $(B)/tests/see_proofs.ok
$(B)/tests/see_bad.ok: | $(B)/tests/see_gatereal.ok
$(B)/tests/badinput.ok: $(foreach c,$(CELLS),$(B)/$(c)/layout.ok) tests/badinput.tcl $(LIBTCL) tcl/sizes.tcl
	@mkdir -p $(@D)
	tclsh tests/badinput.tcl && touch $@

clean:
	rm -rf $(B)

# the bias cell's bench drives an extracted tail source
$(B)/idx_bias/bench.ok: $(B)/idx_tail/ext.ok
$(B)/idx_latch/bench.ok: $(B)/idx_bias/ext.ok
