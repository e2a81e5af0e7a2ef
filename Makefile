# rearm-aqc

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/aqc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff event tables train-photons crossings layout layout-png clean

all: check

# README test command: the project's own tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration in signoff/, each run whole
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# main job: one photon at the typical corner
event: layout
	signoff sim $(CONFIG) event --corner tt

tables:
	$(PYTHON) tables/tables.py

train-photons:
	$(PYTHON) tools/photon_train.py --seed 1 --rate 25e6 --output benches/train_photons.sp

# run each block testbench at the four crossings, outside CI, and write doc/crossings.md
crossings: layout
	mkdir -p build
	command="signoff sim crossings/crossings.toml det lshift seq switch timer -j 2 --out build/crossings"; \
	$$command 2>&1 | tee build/crossings.log; \
	$(PYTHON) tools/crossings_record.py --command "$$command" --log build/crossings.log --run build/crossings \
		--output doc/crossings.md

# the core's layout from the kit's PCells; gdstk comes from PyPI into build/pylib
LAYOUT_PNG := $(foreach cell,det timer switch,build/gds/$(cell).gds doc/layout_$(cell).png)

layout: build/pylib/gdstk
	PYTHONPATH=build/pylib $(PYTHON_EXE) layout/core.py

build/pylib/gdstk:
	$(PYTHON_EXE) -m pip install --quiet --target build/pylib gdstk==1.0.2

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(LAYOUT_PNG)

clean:
	rm -rf build spec
