PYTHON ?= python3

.PHONY: test pytest signoff gmid sizing clean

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

clean:
	rm -rf build
