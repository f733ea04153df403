CONFIG := signoff/maglessbalun.toml
BENCHES := ac noise psrr loop startup function
PYTHON ?= python3

.PHONY: setup tt test signoff diag plots

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# every bench at tt; a missed row does not stop the others
tt:
	@status=0; \
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	signoff sim signoff/lna_core.toml core --corner tt || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	signoff run signoff/lna_core.toml

diag:
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) diag bias load --corner $$corner --schematic --samples 0 || exit 1; \
	done

plots:
	$(PYTHON) scripts/plots.py
