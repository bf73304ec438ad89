# The routed block (issue 6): OpenROAD place and route of block/idx_block.v,
# merged with the cells' GDS, the kit's DRC and LVS (block/flow.tcl).
# Included from the Makefile; `make block` runs it alone and refreshes
# reports/block.md.
BLOCK_CELLS := idx_tap idx_fill_1 idx_fill_4 idx_rload idx_tail idx_pair idx_bleed idx_latch idx_efbuf idx_bias
BLOCK_SRC   := block/block.tcl block/flow.tcl block/netlist.tcl block/merge.py block/vias.lef \
               block/idx_block.v lef/idivex.lef tcl/flow.tcl tcl/pitch.tcl tcl/spiceflat.tcl

.PHONY: block
block: $(B)/block/block.ok
	cp $(B)/block/block.md reports/block.md

$(B)/block/block.ok: $(foreach c,$(BLOCK_CELLS),$(B)/$(c)/gds.ok $(B)/$(c)/bench.ok) $(BLOCK_SRC)
	tclsh block/flow.tcl run && touch $@
# a damaged copy of the block netlist (CK/CKN swapped at the slave latch) must fail LVS
$(B)/tests/block_swap.ok: $(B)/block/block.ok
	@mkdir -p $(@D)
	tclsh block/flow.tcl swap && touch $@
# a copy of the merged GDS with a 0.10 um Metal3 gap must fail run_drc.py (M3.b)
$(B)/tests/block_gap.ok: $(B)/block/block.ok tests/cases/damage_block_space.py
	@mkdir -p $(@D)
	tclsh block/flow.tcl gap && touch $@
# a copy of the routed DEF without an interior tap and an inner VCC strap: the tap and strap rules must catch both
$(B)/tests/block_rules.ok: $(B)/block/block.ok
	@mkdir -p $(@D)
	tclsh block/flow.tcl damrules && touch $@
