PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3
CELLS := $(patsubst cells/%.tcl,%,$(wildcard cells/*_test.tcl))
LNA := $(patsubst lna/%.tcl,%,$(filter-out lna/lna_parts.tcl,$(wildcard lna/*.tcl)))
STEPS := flow/build.tcl flow/gdsstep.py flow/extblock.py flow/inductor.py
LIBRARY := $(wildcard lib/*.tcl)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(wildcard cells/benches/*.sp lna/benches/*.sp ldo/benches/*.sp)

# cells whose schematic holds a spiral, signed off on the netlist that make extract writes
SPIRALS := $(patsubst cells/%.spice,%,$(shell grep -l -i -w inductor2 cells/*_test.spice))

# lna cells whose own schematic lna/NAME.spice holds a spiral in .subckt NAME
LNA_SPIRALS := $(sort $(shell awk 'FNR == 1 {name = FILENAME; sub(/.*\//, "", name); sub(/\.spice$$/, "", name)} \
	tolower($$1) == ".subckt" {inside = tolower($$2) == tolower(name)} tolower($$1) == ".ends" {inside = 0} \
	inside && $$1 !~ /^\*/ && tolower($$0) ~ /[ \t]inductor2([ \t]|$$)/ {print name}' \
	/dev/null $(wildcard $(LNA:%=lna/%.spice))))

.PHONY: layout extract test signoff sim clean

layout: $(CELLS:%=build/gds/%.gds) $(LNA:%=build/gds/%.gds)

# a script DIR/NAME.tcl draws cell NAME, and the folder reaches flow/build.tcl as SOURCE
define build_layout
@mkdir -p build/layout
CELL=$* SOURCE=$(<D) magic -dnull -noconsole -rcfile $(MAGICRC) flow/build.tcl </dev/null >build/layout/$*.out 2>&1
@grep -q '^layout $*: written' build/layout/$*.out || { grep '^layout' build/layout/$*.out; rm -f $@; exit 1; }
$(PYTHON_EXE) flow/extblock.py $@ || { rm -f $@; exit 1; }
$(PYTHON_EXE) flow/inductor.py $@ || { rm -f $@; exit 1; }
endef

build/gds/%.gds: cells/%.tcl $(STEPS) $(LIBRARY)
	$(build_layout)

build/gds/%.gds: lna/%.tcl $(wildcard lna/*.tcl) $(STEPS) $(LIBRARY)
	$(build_layout)

extract: $(SPIRALS:%=build/extract/%.spice) $(LNA_SPIRALS:%=build/extract/%.spice)

build/extract/%.spice: build/gds/%.gds cells/%.spice flow/extract.tcl analysis/spiral.tcl checks/common.tcl
	tclsh flow/extract.tcl $* -schematics cells

build/extract/%.spice: build/gds/%.gds lna/%.spice flow/extract.tcl analysis/spiral.tcl checks/common.tcl
	tclsh flow/extract.tcl $* -schematics lna

test: layout extract
	tclsh tests/all.tcl

signoff: layout extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

sim:
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name"; exit 2; }
	tclsh checks/sim.tcl $(or $(filter %/$(BENCH).sp,$(BENCHES)),$(BENCH).sp)

clean:
	rm -rf build
