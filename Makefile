PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
BLOCK := blocks/lcsram16x16.tcl
CELLS := lcsram_bit lcsram_bit_alt lcsram_array16x16 wwl_driver rwl_driver write_delay rbl_precharge sense_inverter wbl_driver \
    lcsram16x16_cross lcsram16x16_cross_full wwl_hold lcsram16x16
# drawn for the tiler, with no devices of their own to netlist or match
PARTS := lcsram_tap lcsram_bit_wire
LAYOUTS := $(CELLS) $(PARTS)

.PHONY: all layout netlist
all: layout netlist build/benches/block_pattern.sp

layout: $(LAYOUTS:%=build/gds/%.gds)

# cells drawn from cells drawn before them
build/gds/lcsram_bit_wire.gds: blocks/lcsram_bit.tcl
build/gds/lcsram_bit_alt.gds: blocks/lcsram_bit.tcl
build/gds/lcsram_tap.gds: build/gds/lcsram_bit.gds
build/gds/lcsram_array16x16.gds: build/gds/lcsram_bit.gds build/gds/lcsram_tap.gds
build/gds/rwl_driver.gds build/gds/wwl_driver.gds build/gds/rbl_precharge.gds build/gds/sense_inverter.gds \
    build/gds/wbl_driver.gds: build/gds/lcsram_bit.gds
build/gds/wwl_driver.gds: blocks/rwl_driver.tcl
build/gds/wwl_hold.gds: build/gds/lcsram_bit.gds blocks/rwl_driver.tcl blocks/wwl_driver.tcl
build/gds/sense_inverter.gds: blocks/rbl_precharge.tcl
build/gds/wbl_driver.gds: blocks/rbl_precharge.tcl blocks/sense_inverter.tcl
build/gds/lcsram16x16_cross.gds: build/gds/lcsram_bit.gds build/gds/lcsram_bit_wire.gds build/gds/lcsram_tap.gds \
    build/gds/wwl_driver.gds build/gds/rwl_driver.gds build/gds/write_delay.gds build/gds/rbl_precharge.gds \
    build/gds/sense_inverter.gds build/gds/wbl_driver.gds build/gds/wwl_hold.gds
build/gds/lcsram16x16_cross_full.gds: build/gds/lcsram16x16_cross.gds blocks/lcsram16x16_cross.tcl
# the block's top cell; blocks/lcsram16x16.tcl is its dict, the generator is blocks/lcsram16x16_top.tcl
build/gds/lcsram16x16.gds: build/gds/lcsram16x16_cross.gds blocks/lcsram16x16_cross.tcl blocks/lcsram16x16_top.tcl

build/gds/%.gds: blocks/%.tcl $(BLOCK) $(wildcard esktile/*.tcl) tools/make_layout.tcl
	@mkdir -p build
	BLOCK=$(BLOCK) CELL=$* OUT=build $(MAGIC) tools/make_layout.tcl </dev/null >build/$*.layout.log 2>&1 || { cat build/$*.layout.log; exit 1; }
	@grep -h "^make_layout\|^magic drc" build/$*.layout.log

netlist: $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%.cdl)

build/netlist/%.spice: netlist/netlister.tcl $(BLOCK) $(wildcard esktile/*.tcl blocks/*.tcl)
	tclsh netlist/netlister.tcl $(BLOCK) $* $@

build/netlist/%.cdl: netlist/netlister.tcl $(BLOCK) $(wildcard esktile/*.tcl blocks/*.tcl)
	tclsh netlist/netlister.tcl -cdl $(BLOCK) $* $@

# The kit's KLayout LVS on every cell. signoff matches with Magic and netgen,
# so this stands in for the KLayout LVS that the specification names.
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
CDL_DIR ?= build/netlist
KLAYOUT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
.PHONY: klayout-lvs
klayout-lvs: layout netlist
	@status=0; for cell in $(CELLS); do \
	    rm -rf build/klayout_lvs/$$cell; mkdir -p build/klayout_lvs/$$cell; \
	    $(PYTHON_EXE) $(KLAYOUT_LVS) --layout=build/gds/$$cell.gds --netlist=$(CDL_DIR)/$$cell.cdl \
	        --run_dir=build/klayout_lvs/$$cell --topcell=$$cell --run_mode=deep >build/klayout_lvs/$$cell.log 2>&1; \
	    if grep -q "Comparison mode: PASS" build/klayout_lvs/$$cell.log; then echo "klayout-lvs: $$cell PASS"; \
	    else echo "klayout-lvs: $$cell FAIL (build/klayout_lvs/$$cell.log)"; grep -h "Outcome\|ERROR" build/klayout_lvs/$$cell.log; status=1; fi; \
	done; exit $$status

# The floorplan picture of the block in the README, with its pins and regions noted
.PHONY: floorplan
floorplan: doc/lcsram16x16.png

doc/lcsram16x16.png: build/gds/lcsram16x16.gds tools/floorplan.py
	$(PYTHON_EXE) tools/floorplan.py build/gds/lcsram16x16.gds lcsram16x16 $@

# Own layout checks. LU.b and wide metal run on every cell, the guard ring and
# taps on every tile; check-rings runs the last alone. A tile is written
# NAME:PITCH with its tap pitch in um.
CHECK_CELLS ?= $(LAYOUTS)
# 8 columns of 4.03 um and one 1.20 um strip
TILES ?= lcsram_array16x16:33.44 lcsram16x16_cross:33.44 lcsram16x16_cross_full:33.44 lcsram16x16:33.44
TILE_CELLS = $(foreach tile,$(TILES),$(firstword $(subst :, ,$(tile))))
.PHONY: check check-rings
check: CHECKED_CELLS = $(CHECK_CELLS)
check-rings: CHECKED_CELLS =
check check-rings: $(CHECK_CELLS:%=build/gds/%.gds) $(TILE_CELLS:%=build/gds/%.gds)
	@runs=0; failed=0; \
	for cell in $(CHECKED_CELLS); do \
	    for script in latchup_check wide_metal_check; do \
	        runs=$$((runs + 1)); \
	        $(PYTHON_EXE) checks/$$script.py build/gds/$$cell.gds $$cell || failed=$$((failed + 1)); \
	    done; \
	done; \
	for tile in $(TILES); do \
	    runs=$$((runs + 1)); cell=$${tile%%:*}; pitch=$${tile#*:}; \
	    if [ "$$cell" = "$$tile" ] || [ -z "$$pitch" ]; then \
	        echo "check: tile $$tile has no tap pitch (a tile is written NAME:PITCH)"; failed=$$((failed + 1)); continue; \
	    fi; \
	    $(PYTHON_EXE) checks/ring_check.py build/gds/$$cell.gds $$cell --tap-pitch $$pitch || failed=$$((failed + 1)); \
	done; \
	echo "check: $$runs runs, $$failed failed"; \
	if [ $$runs -eq 0 ]; then echo "check: no cell or tile to check"; exit 1; fi; \
	test $$failed -eq 0

# Mismatch runs outside CI: 300 samples of drv and snm at tt and fs, with a
# report and histograms in doc/mc. The plots need matplotlib.
MC_PYTHON ?= /usr/bin/python3
MC_SAMPLES ?= 300
.PHONY: mc
mc: all
	$(MC_PYTHON) tools/mc_report.py --samples $(MC_SAMPLES) --out doc/mc

# Corner crossings outside CI: retention at fs and ff, both at 1.32 V and
# 125 C, with 40 mismatch samples each. A missed row ends signoff sim with
# exit 1, and the figures are the result, so both runs always go.
.PHONY: crossings
crossings: all
	@mkdir -p build
	{ for corner in fs ff; do \
	    signoff sim signoff/lcsram.toml drv --corner $$corner --samples 40 --at temp=125 --at vdd=1.32; \
	done; } 2>&1 | tee build/crossings.txt
	@test "$$(grep -c '^row retention_mc, \(met\|missed\)' build/crossings.txt)" = 2 || { echo "crossings: a run gave no retention figure"; exit 1; }

# the stored pattern of every cell of the block, for the standby bench
build/benches/block_pattern.sp: tools/block_pattern.tcl
	@mkdir -p build/benches
	tclsh tools/block_pattern.tcl 16 16 $@

.PHONY: update-pattern
update-pattern: build/benches/block_pattern.sp
	cp $< benches/block_pattern.sp

# Refresh the committed schematic netlists from the dict
.PHONY: update-netlist
update-netlist: netlist
	cp $(CELLS:%=build/netlist/%.spice) netlist/

# Copy the locked limits from the team's shared folder (never run in CI)
.PHONY: lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Own tests, layout checks and KLayout LVS beside every sign-off configuration,
# whole. The own work runs on one core, so it goes alongside the sign-off,
# which fills the cores with simulations, and its log is printed after it.
.PHONY: test test-own
test: all
	@mkdir -p build
	{ status=0; $(MAKE) test-own || status=1; $(MAKE) check || status=1; \
	    $(MAKE) klayout-lvs || status=1; exit $$status; } >build/own.log 2>&1 & own=$$!; \
	signoff run signoff/lcsram.toml; lcsram=$$?; \
	signoff run signoff/cam.toml; cam=$$?; \
	wait $$own; own=$$?; \
	echo; echo "own tests, checks and KLayout LVS (build/own.log):"; cat build/own.log; \
	test $$own -eq 0 -a $$lcsram -eq 0 -a $$cam -eq 0

test-own: all
	tclsh tests/run.tcl

.PHONY: clean
clean:
	rm -rf build
