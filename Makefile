# rearm-aqc

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/aqc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff signoff-main signoff-blocks event tables train-photons crossings count-rate model-record datasheet flow logic layout layout-png clean

all: check

# README test command: the project's own tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration in signoff/, each run whole
# On six cores or more the pixel's configuration runs beside the small ones, which share two cores,
# so that no core is oversubscribed and each run's time is its own. With fewer cores they run one
# after the other on every core.
NPROC := $(shell nproc)
MAIN_CONFIG := signoff/aqc.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SPLIT := $(shell [ $(NPROC) -ge 6 ] && echo yes)
MAIN_CORES := $(if $(SPLIT),$(shell echo $$(($(NPROC) - 2))),$(NPROC))
BLOCK_CORES := $(if $(SPLIT),2,$(NPROC))

signoff: layout logic
	$(MAKE) --no-print-directory -k -j $(if $(SPLIT),2,1) --output-sync=target signoff-main signoff-blocks

signoff-main:
	@echo "== signoff run $(MAIN_CONFIG) on $(MAIN_CORES) cores"
	@signoff run $(MAIN_CONFIG) -j $(MAIN_CORES)

signoff-blocks:
	@status=0; for config in $(BLOCK_CONFIGS); do \
		echo "== signoff run $$config on $(BLOCK_CORES) cores"; \
		signoff run $$config -j $(BLOCK_CORES) || status=1; \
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

# the datasheet's curves from the committed records and one event run at tt; matplotlib from PyPI
datasheet: layout
	$(PYTHON) -m pip install --quiet --target build/pyplot matplotlib==3.11.2
	signoff sim signoff/aqc.toml event --corner tt --at temp=27 --samples 0 -j 2 --out build/datasheet
	PYTHONPATH=build/pyplot $(PYTHON) tools/datasheet.py --event build/datasheet/spec/event/tt_temp_27.0/waves.txt

# the model at every corner and temperature, and the pixel's dead time against V_DT, outside CI;
# writes doc/data/model_corners.csv and doc/data/model_dead_time.csv
model-record: layout
	$(PYTHON) model/record.py

# count rate against photon rate on the transistor pixel, outside CI; writes doc/data/count_rate.csv
count-rate: layout
	$(PYTHON) tools/rate_curve.py

# startup_gated with 10 us supply ramps at every corner, -20 C and 85 C, outside CI; writes doc/slow_ramps.md
.PHONY: slow-ramps
slow-ramps: layout
	$(PYTHON) tools/slow_ramps.py

# short GATE pulses on an armed pixel at tt 27 C, ss_cold 85 C and ff_hot -20 C, outside CI;
# writes doc/gate_pulses.md
.PHONY: gate-pulses
gate-pulses: layout
	$(PYTHON) tools/gate_pulses.py

# each net's estimated wire load against the extracted top's, for the README
.PHONY: wire-loads
wire-loads: layout
	signoff extract signoff/aqc_pixel.toml
	$(PYTHON) tools/wire_loads.py --extracted build/extracted

# the mask logic in kit standard cells, for the transistor mask testbench
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

logic: build/logic/pixel_ctrl.sp

build/logic/pixel_ctrl.sp: rtl/pixel_ctrl.sv rtl/synth.ys tools/kit_netlist.py
	mkdir -p build/logic
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/stdcell_typ.lib
	yosys -q -l build/logic/synth.log rtl/synth.ys
	$(PYTHON) tools/kit_netlist.py build/logic/pixel_ctrl.json $@ --top pixel_ctrl \
		--ports "sclk rst_n sdi update gate sdo mask gate_seq" --kit $(STDCELL)/spice/sg13g2_stdcell.spice

# the mask control through the kit's stock OpenROAD flow: slack at each corner and violations
flow:
	$(PYTHON) flow/flow.py

# one layout script a block, GDS into build/gds; gdstk comes from PyPI into build/pylib
# Each script runs with a temp folder of its own, because the kit's PCell library writes
# preprocessed modules there under fixed names, and two builds at once would race on them.
LAYOUT_CELLS := det timer switch seq lshift aqc_pixel
LAYOUT_PNG := $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds doc/layout_$(cell).png)

layout: build/pylib/gdstk
	@for cell in $(LAYOUT_CELLS); do \
		folder=$$(mktemp -d) || exit 1; \
		TMPDIR=$$folder PYTHONPATH=build/pylib $(PYTHON_EXE) layout/$$cell.py; status=$$?; \
		rm -rf "$$folder"; [ $$status -eq 0 ] || exit $$status; \
	done

build/pylib/gdstk:
	$(PYTHON_EXE) -m pip install --quiet --target build/pylib gdstk==1.0.2

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(LAYOUT_PNG)

clean:
	rm -rf build spec
