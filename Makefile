SHELL := /bin/bash
# maeladderfilter: typical characterization (make) and everything CI runs (make check)

CONFIG := signoff/maeladderfilter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# nproc counts OMP_NUM_THREADS, which is exported as 1 below, so it is left out here
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
PYTHON ?= python3
CORNERS := ss_cold ss_hot ff_cold ff_hot
CROSSING_BENCHES := ac im3 noise regulator_dc loop function cm_loop trim_hold
CALIBRATION_PARTS := corners tracking temperature mismatch drift precision source
comma := ,
space := $(empty) $(empty)

# One thread a process: the Python fits and the benches run side by side.
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all typical test layout extracted check corners crossings sizing model datasheet body-bias calibration $(addprefix calibration-,$(CALIBRATION_PARTS)) clean

all: typical

# ac, noise and im3 at the typical corner, schematic
typical: extracted
	signoff sim $(CONFIG) ac noise im3 --corner tt
	@cat "build/signoff/maeladderfilter.sim.ac+noise+im3/spec/table.md"

test:
	$(PYTHON) -m pytest -q tests

# the ladder core's GDS, drawn by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ladder_core.gds

build/layout/ladder_core.gds: layout/ladder_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ladder_core.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@grep -q "ladder_core extent" build/layout/magic.log || { tail -n 20 build/layout/magic.log; rm -f $@; exit 1; }

# The extracted core with its fingers merged into multi-finger devices, which
# every bench simulates. Magic's own netlist has each finger as a device and
# runs 20 to 160 times slower.
CORE_SOURCES := cells/ladder_core.sp cells/transconductor.sp cells/inverter.sp cells/trim_bank.sp

extracted: build/extracted/ladder_core_merged.spice

build/extracted/ladder_core_merged.spice: build/layout/ladder_core.gds layout/merge_fingers.py $(CORE_SOURCES)
	signoff extract signoff/ladder_core.toml ladder_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ladder_core.spice $@

# signoff exits 0 on PASS and OPEN (every miss listed in signoff/pending). The
# configurations run side by side, since the core's checks keep only a few
# cores busy, and their logs are printed one after another.
check: test layout extracted
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) > build/check/$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	  log=build/check/$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; cat $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; status=1;; esac; \
	done; \
	echo "== signoff/pending: what is not met or not built yet"; \
	grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

# the ac bench at the other corners, outside CI
corners:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) ac --corner $$corner || exit 1; \
	done

# The shortest bench of each block at the crossings of the specification's
# ranges, outside CI. signoff sim judges the tt-only power row at every
# crossing too, so its verdict is read in build/crossings/spec/table.md and
# the target fails only where a run gave no figure.
crossings:
	$(PYTHON) signoff/crossings.py build/crossings.toml
	signoff sim build/crossings.toml $(CROSSING_BENCHES) \
	  --corner $$($(PYTHON) signoff/crossings.py --names) -j 2 --out build/crossings | tee build/crossings.log
	@grep -q "^Not a sign-off" build/crossings.log
	@! grep -q "not measured" build/crossings.log

# the unit inverter bench at every corner, for the sizing and the model
sizing:
	signoff sim $(CONFIG) inverter --corner tt,$(subst $(space),$(comma),$(CORNERS))

# The datasheet's plots and figures. Every run that they come from is made
# here, and the target fails when a run gives no figure or a file is missing.
DATASHEET := build/datasheet
DATASHEET_CONFIG := $(DATASHEET)/datasheet.toml
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_bcs
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# name, process and temperature of each body bias run
BODY_CORNERS := tt:tt:27 ss_cold:ss:-20 ss_hot:ss:85 ff_cold:ff:-20 ff_hot:ff:85

datasheet: layout extracted model
	@mkdir -p $(DATASHEET)
	$(PYTHON) -m ladder.datasheet configuration $(DATASHEET_CONFIG)
	signoff sim $(DATASHEET_CONFIG) ac --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET)/corners \
	  | tee $(DATASHEET)/corners.log; [ $${PIPESTATUS[0]} -eq 0 ]
	signoff sim $(DATASHEET_CONFIG) im3 noise_sweep tuning --corner tt -j 2 --out $(DATASHEET)/typical \
	  | tee $(DATASHEET)/typical.log; [ $${PIPESTATUS[0]} -eq 0 ]
	@! grep -q "not measured" $(DATASHEET)/corners.log $(DATASHEET)/typical.log
	$(MAKE) body-bias
	@[ -n "$(PYTHON_EXE)" ] || { echo "PYTHON_EXE, the Python with the klayout module, is not set"; exit 1; }
	$(PYTHON_EXE) ladder/layout_image.py build/layout/ladder_core.gds $(DATASHEET)/layout.png
	$(PYTHON) -m ladder.datasheet plots $(DATASHEET) --layout $(DATASHEET)/layout.png --out doc

# The body bias bench is no sign-off row and runs a fixed 0.9 V rail, so it
# goes straight to ngspice with the kit's MOS corner models.
body-bias:
	@for entry in $(BODY_CORNERS); do \
	  IFS=: read corner process temperature <<< "$$entry"; \
	  folder=$(DATASHEET)/body_bias/$$corner; \
	  mkdir -p $$folder; \
	  { echo "set num_threads=1"; \
	    echo "set ng_nomodcheck"; \
	    for library in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(KIT_NGSPICE)/osdi/$$library.osdi"; done; } > $$folder/.spiceinit; \
	  { head -n 1 benches/body_bias.sp; \
	    echo ".lib $(KIT_NGSPICE)/models/cornerMOSlv.lib mos_$$process"; \
	    echo ".temp $$temperature"; \
	    tail -n +2 benches/body_bias.sp; } > $$folder/run.sp; \
	  (cd $$folder && ngspice -b run.sp > run.log 2>&1) || { tail -n 20 $$folder/run.log; exit 1; }; \
	  grep -q "^unit_gm_ratio_rail" $$folder/run.log || { tail -n 20 $$folder/run.log; exit 1; }; \
	  echo "body bias $$corner: $$(grep -E '^(nmos|pmos|unit)_' $$folder/run.log | tr -s ' ' | paste -sd ' ')"; \
	done

# The model bench at every corner, its long two-tone records and dynamic range,
# and the im3 bench at the typical and worst corners beside it, outside CI
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot ss_cold_bcs
IM3_CORNERS := tt,ss_cold_bcs

model: extracted
	set -o pipefail; signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	  --out build/model-bench | tee build/model-bench.log
	@! grep -q "not measured" build/model-bench.log
	set -o pipefail; signoff sim $(CONFIG) im3 --corner $(IM3_CORNERS) -j 2 --out build/model-im3 \
	  | tee build/model-im3.log
	@! grep -q "not measured" build/model-im3.log
	printf '%s\n' $(MODEL_CORNERS) | OMP_NUM_THREADS=1 xargs -P 2 -I{} \
	  $(PYTHON) -m ladder.model_records build/model-bench/spec/model/{}/model_parameters.json --out build/model/{}
	set -o pipefail; $(PYTHON) -m ladder.model_records \
	  --summary $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/records.json) | tee build/model/summary.md

# The host procedure on the transistors from both wrong starts and the
# tracking step, at every corner, at both ends of the temperature range at tt
# and in 30 mismatch samples at tt from code 7, then the datasheet's tables of
# the cut-off against temperature (tt, ss_cold, ff_hot), of the estimate's
# precision on transistor records and of the pilot against the source's
# impedance (tt), outside CI. ladder/calibration_tables.py writes the tables
# to doc/calibration_tables.rst. The runs are independent,
# so make -j3 calibration runs them side by side. signoff sim judges the
# calibration rows at every corner that it runs, and the mismatch rows and the
# table benches come from a scratch configuration that
# signoff/calibration_runs.py writes.
CALIBRATION := build/calibration
CALIBRATION_CONFIG := $(CALIBRATION)/calibration.toml

calibration: $(addprefix calibration-,$(CALIBRATION_PARTS))
	@! grep -q "not measured" $(foreach part,$(CALIBRATION_PARTS),$(CALIBRATION)/$(part).log)
	$(PYTHON) -m ladder.calibration_tables $(CALIBRATION) --out doc/calibration_tables.rst

$(CALIBRATION_CONFIG): signoff/calibration_runs.py
	@mkdir -p $(CALIBRATION)
	$(PYTHON) signoff/calibration_runs.py $@

calibration-corners: extracted
	@mkdir -p $(CALIBRATION)
	set -o pipefail; signoff sim $(CONFIG) calibration_from_code0 calibration_from_code7 \
	  --corner $(DATASHEET_CORNERS) -j $(JOBS) --out $(CALIBRATION)/corners | tee $(CALIBRATION)/corners.log

calibration-tracking: extracted
	@mkdir -p $(CALIBRATION)
	set -o pipefail; signoff sim $(CONFIG) calibration_warming calibration_cooling \
	  --corner $(DATASHEET_CORNERS) -j $(JOBS) --out $(CALIBRATION)/tracking | tee $(CALIBRATION)/tracking.log

calibration-temperature: extracted
	@mkdir -p $(CALIBRATION)
	set -o pipefail; signoff sim $(CONFIG) calibration_from_code0 calibration_from_code7 --corner tt \
	  --at temp=-20,85 -j $(JOBS) --out $(CALIBRATION)/temperature | tee $(CALIBRATION)/temperature.log

calibration-mismatch: extracted $(CALIBRATION_CONFIG)
	set -o pipefail; signoff sim $(CALIBRATION_CONFIG) calibration_from_code7 --corner tt --samples 30 \
	  -j $(JOBS) --out $(CALIBRATION)/mismatch | tee $(CALIBRATION)/mismatch.log

calibration-drift: extracted $(CALIBRATION_CONFIG)
	set -o pipefail; signoff sim $(CALIBRATION_CONFIG) drift --corner tt,ss_cold,ff_hot -j 3 \
	  --out $(CALIBRATION)/drift | tee $(CALIBRATION)/drift.log

calibration-source: extracted $(CALIBRATION_CONFIG)
	set -o pipefail; signoff sim $(CALIBRATION_CONFIG) pilot_source --corner tt --at source_steps=1 \
	  --out $(CALIBRATION)/source | tee $(CALIBRATION)/source.log

calibration-precision: extracted $(CALIBRATION_CONFIG)
	set -o pipefail; PRECISION_WORKERS=$(JOBS) signoff sim $(CALIBRATION_CONFIG) precision --corner tt \
	  --out $(CALIBRATION)/precision | tee $(CALIBRATION)/precision.log

clean:
	rm -rf build
