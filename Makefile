# rearm-aqc

PYTHON ?= python3
CONFIG := signoff/aqc.toml

.PHONY: all check test signoff event tables train-photons clean

all: check

# README test command: the project's own tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

# main job: one photon at the typical corner
event:
	signoff sim $(CONFIG) event --corner tt

tables:
	$(PYTHON) tables/tables.py

train-photons:
	$(PYTHON) tools/photon_train.py --seed 1 --rate 25e6 --output benches/train_photons.sp

clean:
	rm -rf build spec
