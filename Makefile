ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS := primitives

.PHONY: all test layout netlist sizing signoff views datasheet check-layout clean

all: layout netlist signoff

layout:
	$(MAGIC) layout/build.tcl < /dev/null

netlist:
	tclsh netlist/primitives.tcl

# Each configuration's output and exit status are kept for the test suite's
# closing line to come last; a FAIL or ERROR verdict still fails the target.
signoff: layout netlist
	@mkdir -p build
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > build/signoff-$$config.txt 2>&1; \
		echo $$? > build/signoff-$$config.status; \
		cat build/signoff-$$config.txt; \
	done

test: signoff
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do \
		test "$$(cat build/signoff-$$config.status)" = 0 || { echo "signoff $$config failed"; exit 1; }; \
	done

sizing views datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

check-layout: layout
	$(MAGIC) tools/check_layout.tcl < /dev/null

clean:
	rm -rf build
