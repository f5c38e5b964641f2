# Drawn core: Magic script, then DRC, LVS, the block rows and the regulator on the extracted core

LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-draw layout-png kit-cell-caps

layout-draw:
	@command -v magic >/dev/null 2>&1 || { echo "layout: magic not found" >&2; exit 1; }
	rm -rf $(LAYOUT_BUILD)
	for script in layout/core.tcl $(wildcard layout/lowdrop_*.tcl); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$script < /dev/null || exit 1; \
	done

layout: layout-draw all
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) sim signoff/ldo.toml vout psr loop --corner tt --samples 0 --out build/signoff/layout-tt

layout-png: layout-draw
	klayout -zz -r layout/png.py -rd gds=$(LAYOUT_BUILD)/ldo_pa.gds -rd png=doc/core_layout.png
	klayout -zz -r layout/png.py -rd gds=$(LAYOUT_BUILD)/lowdrop_ea.gds -rd png=doc/lowdrop_ea_layout.png

# wiring capacitance of the kit's flip-flop from Magic's extraction of its layout, beside the
# estimates that the controller's netlist and the clocked benches use
kit-cell-caps:
	@command -v magic >/dev/null 2>&1 || { echo "kit-cell-caps: magic not found" >&2; exit 1; }
	$(PYTHON) scripts/kit_cell_caps.py sky130_fd_sc_hd__dfrtp_1 --magicrc $(MAGICRC)
