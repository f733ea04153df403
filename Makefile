CONFIG := signoff/maglessbalun.toml
BENCHES := ac noise psrr loop startup function model
CORNERS := tt ss_hot ss_cold ss_hot_bcs ff_cold
MODEL_RUNS := build/signoff/maglessbalun.sim.model/spec/model
PYTHON ?= python3
space := $(subst ,, )
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: setup tt test signoff diag plots records layout extracted rules antenna model results datasheet

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# every bench at tt; a missed row does not stop the others
tt: extracted
	@status=0; \
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	signoff sim signoff/lna_core.toml core --corner tt || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	signoff run $(CONFIG)
	signoff run signoff/lna_core.toml

diag:
	@for corner in tt ss_hot ss_cold ss_hot_bcs ff_cold; do \
	  signoff sim $(CONFIG) diag bias load --corner $$corner --schematic --samples 0 || exit 1; \
	done

plots: extracted
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/plots.py --schematic
	$(PYTHON) scripts/layout_png.py build/gds/lna_core.gds lna_core doc/plots/layout.png

# the model fitted at every corner, its cards, and its records and plots
records: extracted
	signoff sim $(CONFIG) model --corner $(shell echo $(CORNERS) | tr ' ' ,) -j 2
	mkdir -p model/params
	for corner in $(CORNERS); do \
	  cp $(MODEL_RUNS)/$$corner/maglessbalun_$$corner.inc model/params/$$corner.inc || exit 1; \
	done
	$(PYTHON) scripts/records.py --corners $(CORNERS) --runs $(MODEL_RUNS)

# the drawn core, with each block a cell of its own
layout:
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl < /dev/null > magic.log 2>&1; \
	  grep -q '^LAYOUT WRITTEN' magic.log || { grep -i 'error\|failed' magic.log | tail -20; exit 1; }
	$(PYTHON) layout/resistor_layers.py build/gds/lna_core_magic.gds build/gds/lna_core.gds

# the core as Magic extracts it, then its fingers regrouped into the schematic's instances.
# extracted is emptied for signoff extract, which would otherwise copy the regrouped file
extracted: layout
	signoff extract signoff/lna_core.toml -D regrouped=
	$(PYTHON) scripts/regroup.py build/extracted/lna_core.spice cells/lna_core.spice build/regrouped/lna_core.spice

# latch-up tie distance and wide-metal spacing on the drawn core
rules:
	$(PYTHON) layout/rules.py build/gds/lna_core.gds lna_core

# the kit's antenna rules on the drawn core
antenna: layout
	$(PYTHON) layout/antenna.py build/gds/lna_core.gds lna_core build/antenna

# the compiled model, for use outside the benches
model:
	mkdir -p build/model
	openvaf model/maglessbalun.va -o build/model/maglessbalun.osdi

# the datasheet's tables, from the extracted run of make signoff and the schematic runs
SCHEMATIC_BENCHES := ac noise psrr loop startup function model
results:
	-signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic
	-signoff sim signoff/lna_core.toml core --schematic
	$(PYTHON) scripts/datasheet.py \
	  --extracted build/signoff/maglessbalun/spec/values.csv build/signoff/lna_core/spec/values.csv \
	  --schematic build/signoff/maglessbalun.sim.$(subst $(space),+,$(SCHEMATIC_BENCHES))/spec/values.csv \
	    build/signoff/lna_core.sim.core/spec/values.csv

datasheet:
	mkdir -p build/doc
	cp -r doc/plots build/doc/
	$(PYTHON) -m docutils --halt=warning doc/datasheet.rst build/doc/datasheet.html
