SHELL := bash
CONFIG := signoff/rolda.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("benches/rolda.benches.toml", "rb"))["bench"]))')
# every testbench at once: signoff starts them in the order of their rows, and the
# longest (enable) would otherwise start last
JOBS ?= 12
CROSSING_JOBS ?= 6
DRAWN := rolda_ota rolda_cmfb
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all benches gds rules pictures figures thd-record results crossings test pytest signoff clean xschem-netlist

all: benches

# signoff sim exits 1 on a failed run, a row with no value or a missed bound row
benches: gds
	@signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) \
		--out build/benches; status=$$?; \
	echo; cat build/benches/spec/table.md || status=1; \
	exit $$status

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 \
		|| { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -n 20 build/gds/$*.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

rules: gds
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# outside CI: the layout pictures in doc/
pictures: gds
	for cell in $(DRAWN); do $(PYTHON) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png; done

# outside CI: the datasheet curves in doc/, from the last sign-off run
figures:
	$(PYTHON) doc/figures.py build/signoff/rolda/spec doc

# outside CI: the model's THD over amplitude and frequency at every corner, written to doc/
thd-record:
	set -o pipefail; signoff sim $(CONFIG) model --samples 0 -j 2 --out build/thd_record | tee build/thd_record.log
	$(PYTHON) model/thd_record.py build/thd_record doc/thd_record

# outside CI: the datasheet's results tables, from the last whole sign-off run
results:
	$(PYTHON) doc/results.py build/signoff doc/results.rst

# outside CI: the disabled current at tt and ff_hot, schematic and extracted, each run
# once more without the simulator's rshunt, with the operating point taken as the
# supplies ramp up, because without rshunt a plain one failed on nodes of a few nA
leakage: gds
	@mkdir -p build/leakage; for view in extracted schematic; do \
		flag=$$([ $$view = schematic ] && echo --schematic); \
		signoff sim $(CONFIG) supply --corner tt,ff_hot --samples 0 -j 2 $$flag \
			--out build/leakage/$$view >build/leakage/$$view.log 2>&1 \
			|| { tail -n 5 build/leakage/$$view.log; exit 1; }; \
		for corner in tt ff_hot; do \
			run=build/leakage/$$view/spec/supply/$$corner; folder=build/leakage/$$view-$$corner; \
			test -s $$run/run.sp || { echo "no supply run for $$view at $$corner"; exit 1; }; \
			mkdir -p $$folder && cp $$run/run.sp $$run/cells.spice $$folder/; \
			sed -i 's/ rshunt=1e12//' $$folder/run.sp; \
			sed -i 's/^\.control$$/.control\noptran 0 0 0 10n 30u 10u/' $$folder/run.sp; \
			grep -q rshunt $$folder/run.sp && { echo "rshunt still set in $$folder/run.sp"; exit 1; }; \
			(cd $$folder && SPICE_USERINIT_DIR=$(CURDIR)/build/leakage/$$view/spice ngspice -b run.sp >run.log 2>&1) || { echo "ngspice failed in $$folder"; exit 1; }; \
			with=$$(grep '^idd_off_ua =' $$run/run.log); without=$$(grep '^idd_off_ua =' $$folder/run.log); \
			test -n "$$with" -a -n "$$without" || { echo "no idd_off_ua for $$view at $$corner"; exit 1; }; \
			echo "$$view $$corner: with rshunt $${with#*= } uA, without $${without#*= } uA"; \
		done; \
	done

# outside CI: every crossing of supply, temperature and passives, judged by signoff run
# and written to doc/
crossings: gds
	@mkdir -p build
	signoff run crossings/rolda_crossings.toml -j $(CROSSING_JOBS) \
		--out build/crossings | tee build/crossings.log; status=$${PIPESTATUS[0]}; \
	$(PYTHON) crossings/table.py build/crossings/spec/values.csv doc/crossings.rst && exit $$status

# the xschem top level as a netlist, with rolda written as a subcircuit
# xschem is given its own HOME, because it crashes without one and writes into it
xschem-netlist:
	@mkdir -p build/xschem/home
	@rm -f build/xschem/rolda.spice
	HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N rolda.spice xschem/rolda.sch >build/xschem/xschem.log 2>&1
	@test -s build/xschem/rolda.spice || { cat build/xschem/xschem.log; exit 1; }
	@! grep -i -E 'not found|missing|error' build/xschem/xschem.log build/xschem/rolda.spice

test: gds rules pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build .pytest_cache
