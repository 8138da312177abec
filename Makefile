ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# Sign-off runs of CI. The front end's testbenches run on its schematic and
# its layout's checks apart, since every testbench on the extraction takes
# hours on two cores; make signoff-extraction runs them all on it
RUNS := primitives frontend-schematic frontend-layout

.PHONY: all test layout netlist sizing signoff signoff-extraction views datasheet check-layout plot wired clean

all: layout netlist sizing signoff

# The front end takes its nets from the schematic's netlist
layout: netlist
	$(MAGIC) layout/build.tcl < /dev/null
	$(MAGIC) layout/build_frontend.tcl < /dev/null

# The cell with lvs_netlist set, or xschem comments out its .subckt line,
# and the testbenches without it. The THD deck of the datasheet's lists,
# tb_thd_full, differs from tb_thd in its lists alone.
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
BENCHES := tb_ac tb_op tb_noise tb_cs tb_thd tb_switch tb_servo
netlist:
	tclsh netlist/primitives.tcl
	@mkdir -p build/netlist
	@rm -f build/netlist/frontend.spice $(BENCHES:%=build/netlist/%.spice) build/netlist/tb_thd_full.spice
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1' -o build/netlist -N frontend.spice xschem/frontend.sch > build/netlist/frontend.xschem.txt 2>&1
	@for bench in $(BENCHES); do \
		echo "$(XSCHEM) -o build/netlist -N $$bench.spice xschem/$$bench.sch"; \
		$(XSCHEM) --tcl 'set undo_type memory' -o build/netlist -N $$bench.spice xschem/$$bench.sch > build/netlist/$$bench.xschem.txt 2>&1 || exit 1; \
	done
	tclsh tools/check_netlist.tcl build/netlist/frontend.spice $(BENCHES:%=build/netlist/%.spice)
	tclsh tools/thd_full.tcl build/netlist/tb_thd.spice build/netlist/tb_thd_full.spice

# Each run's output and exit status are kept for the test suite's closing
# line to come last; a FAIL or ERROR verdict still fails the target.
signoff: layout netlist
	@mkdir -p build
	@for run in $(RUNS); do \
		case $$run in \
		primitives) args="signoff/primitives.toml" ;; \
		frontend-schematic) args="signoff/frontend.toml -D view=-schematic -D layout=" ;; \
		frontend-layout) args="signoff/frontend.toml --only lock,drc,lvs,pex" ;; \
		esac; \
		signoff run $$args > build/signoff-$$run.txt 2>&1; \
		echo $$? > build/signoff-$$run.status; \
		cat build/signoff-$$run.txt; \
	done

signoff-extraction: layout netlist
	signoff run signoff/frontend.toml

test: signoff sizing wired
	tclsh tests/all.tcl
	@for run in $(RUNS); do \
		test "$$(cat build/signoff-$$run.status)" = 0 || { echo "signoff $$run failed"; exit 1; }; \
	done

# The kit's models once for the gm/Id tables and once for each corner's
# drain tables, two runs at a time, then the sizes and the report
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
sizing:
	@rm -rf build/drain build/run/drain_*
	@mkdir -p build/run/gmid build/gmid build/drain
	tclsh sizing/frontend.tcl corners > build/drain-corners.txt
	( cd build/run/gmid && ngspice -b -D kit=$(KIT_LIBRARY) -D tables=$(CURDIR)/build/gmid \
		$(CURDIR)/sizing/gmid.spice > gmid.log 2>&1 ) & gmid=$$!; \
	xargs -P 2 -L 1 sh -c 'mkdir -p build/run/drain_$$0_$$1 && cd build/run/drain_$$0_$$1 && \
		ngspice -b -D kit=$(KIT_LIBRARY) -D tables=$(CURDIR)/build/drain -D process=$$0 \
		-D temperature=$$1 $(CURDIR)/sizing/drain.spice > drain.log 2>&1 && grep -q "^drain = done" drain.log \
		|| { cat drain.log; echo "drain.spice did not finish at $$0 $$1"; exit 255; }' < build/drain-corners.txt; \
	drain=$$?; wait $$gmid; status=$$?; \
	test $$status = 0 && grep -q '^gmid = done' build/run/gmid/gmid.log || { cat build/run/gmid/gmid.log; echo "gmid.spice did not finish"; exit 1; }; \
	test $$drain = 0
	tclsh sizing/frontend.tcl build/gmid build/drain

# The front end with the wiring budget of sizing/wiring.tcl, never signed off
wired: netlist
	tclsh tools/wired.tcl

views datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

check-layout: layout
	$(MAGIC) tools/check_layout.tcl < /dev/null

# The front end's picture for the README, since Magic writes PNM alone
plot: layout
	$(MAGIC) tools/plot_layout.tcl < /dev/null
	tclsh tools/png.tcl build/plot/frontend.pnm doc/frontend.png

clean:
	rm -rf build
