SHELL := bash
CONFIG := signoff/rolda.toml
CORNER ?= tt
BENCHES := func thd noise step loop wake enable supply offset powerup
CROSSING_BENCHES := func thd step loop wake enable supply powerup
PYTHON ?= python3
DRAWN := rolda_ota rolda_cmfb
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all benches gds rules pictures figures thd-record results crossings test pytest signoff clean xschem-netlist

all: benches

benches:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) | grep -v '^row ' || exit 1; \
	done
	@for bench in $(BENCHES); do tail -n +3 build/signoff/rolda.sim.$$bench/spec/table.md; done | sort -u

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
	set -o pipefail; signoff sim $(CONFIG) model --samples 0 -j 3 --out build/thd_record | tee build/thd_record.log
	$(PYTHON) model/thd_record.py build/thd_record doc/thd_record

# outside CI: the datasheet's results tables, from the last whole sign-off run
results:
	$(PYTHON) doc/results.py build/signoff doc/results.rst

# outside CI: the disabled current of the last sign-off run again without the simulator's
# rshunt, to give rshunt's share of it
leakage:
	@for corner in tt ff_hot; do \
		run=build/signoff/rolda/spec/supply/$$corner; folder=build/leakage/$$corner; \
		test -s $$run/run.sp || { echo "no supply run at $$corner: run signoff first"; exit 1; }; \
		mkdir -p $$folder && cp $$run/run.sp $$run/cells.spice $$folder/; \
		sed -i 's/ rshunt=1e12//' $$folder/run.sp; \
		grep -q rshunt $$folder/run.sp && { echo "rshunt still set in $$folder/run.sp"; exit 1; }; \
		(cd $$folder && SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/rolda/spice ngspice -b run.sp >run.log 2>&1) || exit 1; \
		with=$$(grep '^idd_off_ua =' $$run/run.log); without=$$(grep '^idd_off_ua =' $$folder/run.log); \
		test -n "$$with" -a -n "$$without" || { echo "no idd_off_ua at $$corner"; exit 1; }; \
		echo "$$corner: with rshunt $${with#*= } uA, without $${without#*= } uA"; \
	done

# outside CI: every crossing of supply, temperature and passives, written to doc/
crossings: gds
	@mkdir -p build
	signoff sim crossings/rolda_crossings.toml $(CROSSING_BENCHES) --samples 0 -j 6 \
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
