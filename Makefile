PYTHON ?= python3

.PHONY: test pytest signoff gmid sizing crossings capcodes plots layout extract model-sweep codes currents rx packages clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign-off of each configuration, the drawn blocks first, then the pending list;
# only SIGNOFF PASS is signed off
signoff: extract
	signoff run signoff/core.toml
	signoff run signoff/lo_gen.toml
	signoff run signoff/bias.toml
	signoff run signoff/isaro.toml
	@echo "pending:"
	@cat signoff/pending

# The main job: the rx bench at tt on the extracted core
rx: packages extract
	signoff sim signoff/isaro.toml rx --corner tt --samples 0

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid:
	$(PYTHON) sizing/gmid.py

sizing: gmid
	$(PYTHON) sizing/size.py

# Short benches at the crossings of the specification's ranges, outside CI
CROSSINGS = "slow --at temp=85" "fast --at vdd=1.08" "fast --at temp=-20"
CROSSING_BENCHES = lo loop stab bias tia_op
# Passives against transistors, corners of their own in benches/crossings.toml
PASSIVE_CROSSINGS = ss_wcs_hot ff_bcs_cold

crossings:
	mkdir -p build
	: > build/crossings.txt
	for bench in $(CROSSING_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    signoff sim signoff/isaro.toml $$bench --corner $$crossing --samples 0 >> build/crossings.txt 2>&1 \
	      || echo "$$bench $$crossing: run failed" >> build/crossings.txt; \
	  done; \
	done
	for bench in loop stab; do \
	  for corner in $(PASSIVE_CROSSINGS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 >> build/crossings.txt 2>&1 \
	      || echo "$$bench $$corner: run failed" >> build/crossings.txt; \
	  done; \
	done
	grep -v '^row\|^Not a sign-off' build/crossings.txt

# Loop bench at slow at every capacitor code, outside CI
capcodes:
	mkdir -p build
	signoff sim signoff/isaro.toml loop --corner slow --samples 0 --at cap_code=0,1,2,3 > build/capcodes.txt 2>&1
	grep -v '^row\|^Not a sign-off' build/capcodes.txt

# Loop bench at every gm and capacitor code, at tt, slow and fast, outside CI
codes:
	mkdir -p build
	doc/tables/codes.sh > build/codes.txt
	cat build/codes.txt

# Supply current by block at tt, slow and fast, outside CI
currents:
	mkdir -p build
	signoff sim benches/datasheet.toml currents --corner tt,slow,fast --samples 0 -j 2 > build/currents.txt 2>&1 \
	  || { cat build/currents.txt; exit 1; }
	grep '^currents ' build/currents.txt

# The model alone: gain against offset from 1 to 200 MHz, aux on and off, on the parameters
# extracted at tt that the model's tests keep
MODEL_PARAMS = tests/cases/model_tt.params

model-sweep: packages
	bash model/build.sh sweep $(MODEL_PARAMS) build/model/gain_vs_offset.csv
	$(PYTHON) doc/plots/gain_vs_offset.py build/model/gain_vs_offset.csv $(MODEL_PARAMS)

# Datasheet plots, generated and committed with their generators; the layout picture
# is drawn by KLayout, so under the same lock as the layout target
plots: packages layout model-sweep
	$(PYTHON) doc/plots/transimpedance.py
	for block in $(DRAWN); do $(KLAYOUT) -r doc/plots/$${block}_layout.py || exit 1; done

# Drawn blocks into build/gds. The kit's PCell library writes helper files to the
# temporary folder while it loads, so only one KLayout may run at a time.
DRAWN = core lo_gen bias
KLAYOUT = flock /tmp/isaro-klayout.lock env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(wildcard layout/*.py)
	for block in $(DRAWN); do $(KLAYOUT) -r layout/$$block.py || exit 1; done

# Extracted blocks for the receiver benches: Magic's netlists, with each multi-finger MOS
# merged back into one device and the couplings under 0.1 fF returned to ground, because
# as extracted the transients run about five times slower
extract: layout
	for block in $(DRAWN); do \
	  signoff extract signoff/$$block.toml $$block || exit 1; \
	  $(PYTHON) layout/reduce_extracted.py build/extracted/$$block.spice build/extracted/$${block}_reduced.spice || exit 1; \
	done

clean:
	rm -rf build
