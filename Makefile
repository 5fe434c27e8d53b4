PYTHON ?= python3

.PHONY: test pytest signoff gmid sizing crossings clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign-off prints the pending list; only SIGNOFF PASS is signed off
signoff:
	signoff run signoff/isaro.toml
	@echo "pending:"
	@cat signoff/pending

gmid:
	$(PYTHON) sizing/gmid.py

sizing: build/gmid/tt_nmos.csv
	$(PYTHON) sizing/size.py

build/gmid/tt_nmos.csv:
	$(PYTHON) sizing/gmid.py

# Short benches at the crossings of the specification's ranges, outside CI
CROSSINGS = "slow --at temp=85" "fast --at vdd=1.08" "fast --at temp=-20"
CROSSING_BENCHES = lo loop stab bias tia_op

crossings:
	mkdir -p build
	: > build/crossings.txt
	for bench in $(CROSSING_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    signoff sim signoff/isaro.toml $$bench --corner $$crossing --samples 0 >> build/crossings.txt 2>&1 \
	      || echo "$$bench $$crossing: run failed" >> build/crossings.txt; \
	  done; \
	done
	grep -v '^row\|^Not a sign-off' build/crossings.txt

clean:
	rm -rf build
