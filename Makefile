CONFIG := signoff/maglessbalun.toml
BENCHES := ac noise psrr loop startup function
PYTHON ?= python3

.PHONY: setup tt test signoff plots mismatch

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tt:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

mismatch:
	$(PYTHON) scripts/mismatch.py --config $(CONFIG)

plots:
	$(PYTHON) scripts/plots.py
