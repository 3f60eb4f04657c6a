CONFIG := signoff/rolda.toml
CORNER ?= tt
BENCHES := func thd noise step loop wake enable supply offset powerup
PYTHON ?= python3

.PHONY: all benches test pytest signoff clean

all: benches

benches:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) | grep -v '^row ' || exit 1; \
	done
	@for bench in $(BENCHES); do tail -n +3 build/signoff/rolda.sim.$$bench/spec/table.md; done | sort -u

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build .pytest_cache
