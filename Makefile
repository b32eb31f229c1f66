PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
BLOCK := blocks/lcsram16x16.tcl
CELLS := lcsram_bit

.PHONY: all layout netlist
all: layout netlist

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: blocks/%.tcl $(BLOCK) $(wildcard esktile/*.tcl) tools/make_layout.tcl
	@mkdir -p build
	BLOCK=$(BLOCK) CELL=$* OUT=build $(MAGIC) tools/make_layout.tcl </dev/null >build/$*.layout.log 2>&1 || { cat build/$*.layout.log; exit 1; }
	@grep -h "^make_layout\|^magic drc" build/$*.layout.log

netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: netlist/netlister.tcl $(BLOCK) $(wildcard esktile/*.tcl)
	tclsh netlist/netlister.tcl $(BLOCK) $* $@

# Refresh the committed schematic netlists from the dict
.PHONY: update-netlist
update-netlist: netlist
	cp $(CELLS:%=build/netlist/%.spice) netlist/

# Copy the locked limits from the team's shared folder (never run in CI)
.PHONY: lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Own tests, then every sign-off configuration, whole
.PHONY: test test-own
test: all
	$(MAKE) test-own; own=$$?; \
	signoff run signoff/lcsram.toml; lcsram=$$?; \
	signoff run signoff/cam.toml; cam=$$?; \
	test $$own -eq 0 -a $$lcsram -eq 0 -a $$cam -eq 0

test-own: all
	tclsh tests/run.tcl

.PHONY: clean
clean:
	rm -rf build
