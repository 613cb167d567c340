# otp128 build, benches and sign-off

PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CONFIGS := $(wildcard signoff/*.toml)
SETUP := build/setup.done

.PHONY: all setup patterns test read layout merged picture crossings model ladder sequencer flow datasheet check signoff pending clean

all: check

$(SETUP): tools/setup.sh
	tools/setup.sh
	@mkdir -p build && touch $@

setup: $(SETUP)

# fuse patterns of the read benches, generated and committed
patterns:
	$(PYTHON) benches/fusemap.py benches/patterns
	$(PYTHON) benches/savelist.py benches/patterns

test: $(SETUP)
	$(PYTHON) benches/fusemap.py build/patterns
	$(PYTHON) benches/savelist.py build/patterns
	diff -r benches/patterns build/patterns
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the drawn blocks, rebuilt every time since the scripts take seconds
layout:
	$(KLAYOUT) layout/otp_column.py
	$(KLAYOUT) layout/otp_rowdrv.py
	$(KLAYOUT) layout/otp_pgmdrv.py

# the drivers' extractions with their parallel fingers merged, which the macro benches simulate
merged: layout
	signoff extract signoff/rowdrv.toml otp_rowdrv
	signoff extract signoff/pgmdrv.toml otp_pgmdrv
	@mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/otp_rowdrv.spice build/merged/otp_rowdrv.spice
	$(PYTHON) tools/merge_fingers.py build/extracted/otp_pgmdrv.spice build/merged/otp_pgmdrv.spice

# pictures of the drawn blocks in doc/, generated and committed
picture: layout
	$(KLAYOUT) layout/picture.py -rd cell=otp_column -rd width=260 -rd height=1100
	$(KLAYOUT) layout/picture.py -rd cell=otp_rowdrv -rd width=3200 -rd height=44
	$(KLAYOUT) layout/picture.py -rd cell=otp_pgmdrv -rd width=260 -rd height=975

# the main job: one read of the macro at the typical corner
read: $(SETUP) merged
	signoff sim signoff/otp128.toml read --corner tt

# every block's shortest bench at the crossings, JOBS runs at a time and outside CI
JOBS ?= 2
CROSSINGS := ss_cold_fastrc ff_hot_lowv_slowrc ss_hot_highv ff_cold_highv sf_hot_highv fs_cold_lowv
CROSSING_BENCHES := column margin_column imbalance program

crossings: $(SETUP) merged
	signoff validate crossings/otp128.toml
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim crossings/otp128.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 at $$1" >> build/crossings/failed'
	@cat build/crossings/*.log
	@if [ -e build/crossings/failed ]; then echo "crossings: these runs failed:"; cat build/crossings/failed; exit 1; fi

# the yield model at every corner, two at a time and outside CI, with its rate curves
MODEL_CORNERS := tt ss_cold ff_hot sf_hot fs_cold

model: $(SETUP) merged
	@rm -rf build/model && mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do echo $$corner; done | \
	  xargs -P 2 -I CORNER sh -c 'signoff sim signoff/otp128.toml model --corner CORNER --out build/model/CORNER \
	    > build/model/CORNER.log 2>&1 || echo CORNER >> build/model/failed'
	@cat build/model/*.log
	@status=0; \
	for corner in $(MODEL_CORNERS); do \
	  $(PYTHON) model/otp_model.py build/model/$$corner/spec/model/$$corner/model.json || status=1; \
	done; \
	if [ -e build/model/failed ]; then echo "model: these corners failed or missed a row:"; cat build/model/failed; status=1; fi; \
	$(PYTHON) doc/plots.py model $(addprefix build/model/,$(MODEL_CORNERS)) || status=1; \
	exit $$status

# the column margin ladder in the documented order at three corners, outside CI, against
# the model's half-flag resistance in doc/model.rst
LADDER_CORNERS := tt ss_cold ff_hot

ladder: $(SETUP) merged
	@rm -rf build/ladder && mkdir -p build/ladder
	@for corner in $(LADDER_CORNERS); do echo $$corner; done | \
	  xargs -P $(JOBS) -I CORNER sh -c 'signoff sim signoff/otp128.toml margin_ladder --corner CORNER --out build/ladder/CORNER \
	    > build/ladder/CORNER.log 2>&1 || echo CORNER >> build/ladder/failed'
	@grep -h -E "^(ladder|threshold|first_flagged)" build/ladder/*/spec/margin_ladder/*/run.log
	@if [ -e build/ladder/failed ]; then echo "ladder: these corners failed:"; cat build/ladder/failed; exit 1; fi

# the sequencer's and the controller's testbenches and reset tests in Icarus
sequencer:
	$(PYTHON) rtl/tb/run.py

# the controller and its sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# results tables and plots of doc/datasheet.md from the last signoff run of each configuration,
# with COMMIT and RUN naming what the runs were made from when they are given
DATASHEET_RUNS := build/signoff/otp128 build/signoff/column build/signoff/otp128_crossing build/signoff/pgmdrv build/signoff/rowdrv

datasheet: $(SETUP)
	$(PYTHON) doc/plots.py table $(DATASHEET_RUNS) $(if $(COMMIT),--commit "$(COMMIT)") $(if $(RUN),--run "$(RUN)")
	$(PYTHON) doc/plots.py plots $(firstword $(DATASHEET_RUNS))

signoff: $(SETUP) merged
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# CI's job: the tests, every configuration, and the list of what is still open
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
