# Orislicedrive: builds every netlist and the sequencer's views into build/ (nothing built is committed).
#   make            netlists of every xschem leaf cell, the sequencer (Yosys on sg13g2_stdcell) and the
#                   drawn blocks' GDS (make layout)
#   make typ        the whole circuit at typical: signoff runs the chip bench and prints its figures
#   make test       the project's own tests (measurements, logic), then signoff run on each configuration
#   make crossings  each block's shortest bench at the crossings, outside CI (doc/crossings.md)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all netlists seq layout typ test selftest clean
all: netlists seq layout

netlists: $(NETLISTS)

# One xschem run a cell; the top of each leaf is written as a real .subckt (top_is_subckt). Its
# netlist (build/xschem/sch/) then gets the estimated wiring capacitance of every net
# (scripts/wirecap.py, the rule in doc/blocks.md), which is what the benches simulate.
build/xschem/%.spice: xschem/%.sch scripts/wirecap.py
	@mkdir -p build/xschem/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem/sch $< >build/xschem/sch/$*.log 2>&1 || (cat build/xschem/sch/$*.log; exit 1)
	@test -s build/xschem/sch/$*.spice || (echo "xschem wrote no netlist for $<"; cat build/xschem/sch/$*.log; exit 1)
	python3 scripts/wirecap.py build/xschem/sch/$*.spice $@

# The drawn blocks: one Magic Tcl script each (layout/BLOCK.tcl), run in its own folder under
# build/layout/ with the kit's magicrc; layout/extblock.py then adds the EXTBlock layer that Magic
# leaves out of rppd resistors, and writes build/gds/BLOCK.gds, which signoff checks and extracts.
LAYOUTS := fa rsense cmp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(patsubst %,build/gds/%.gds,$(LAYOUTS))

build/gds/%.gds: layout/%.tcl layout/extblock.py
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  </dev/null >magic.log 2>&1 || (cat build/layout/$*/magic.log; exit 1)
	@test -s build/layout/$*/$*.gds || (echo "Magic wrote no GDS for $*"; cat build/layout/$*/magic.log; exit 1)
	python3 layout/extblock.py build/layout/$*/$*.gds $@

# The sequencer: synthesis onto sg13g2_stdcell, its transistor netlist and its d_cosim wrapper.
include rtl/seq.mk

# The whole circuit at typical, the sequencer as transistors: signoff runs the chip bench and prints
# its figures (chip.errors is function_typ's figure).
typ: all
	signoff sim signoff/orislicedrive.toml chip --corner typ

# The project's own tests, then the sign-off of each configuration (its last line is the verdict;
# only SIGNOFF PASS is signed off, SIGNOFF OPEN means every failure stands in signoff/pending).
test: all selftest
	@echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep .
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The project's own tests: the sequencer's smoke bench in Icarus (RTL and gate level), and the tests
# of the measurement code that the benches use beyond ngspice's .meas.
selftest: seq
	$(MAKE) seq_smoke
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Crossings, outside CI: each block's shortest bench at the crossings that the specification's ranges
# allow, and the block benches at the four locked corners beside them. One line a run; decks and logs
# in build/crossings/BLOCK.CORNER/; results recorded in doc/crossings.md.
.PHONY: crossings
crossings: netlists
	python3 scripts/crossings.py --jobs 3

clean:
	rm -rf build
