# Phase shifter build and checks
CONFIG := signoff/phase_shifter.toml
PYTHON ?= python3
CORNER ?= tt
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all logic layout layout-png test unit-tests logic-test model-check model-records model-drive extracted plots signoff shifter tables step-convergence detector-bench detector_step-bench mixer-bench comparator-bench detector-offset dac-reference unit-bench unit-corners clean

all: logic layout

logic: build/rtl/cal_logic.vvp

build/rtl/cal_logic.vvp: rtl/cal_logic.sv scripts/build_logic.sh
	bash scripts/build_logic.sh

layout: build/gds/inductor_core.gds

build/gds/inductor_core.gds: scripts/layout_core.py cells/inductor_unit.spice cells/inductor_core.spice
	$(KLAYOUT) scripts/layout_core.py

layout-png: layout
	$(KLAYOUT) scripts/layout_png.py

unit-tests:
	$(PYTHON) -m pytest -q tests/python

logic-test:
	$(MAKE) -C tests/logic

model-check:
	$(PYTHON) scripts/model_check.py

extracted: layout
	signoff extract signoff/inductor_core.toml inductor_core --to build/extracted

model-records: extracted
	$(PYTHON) scripts/model_records.py

model-drive: extracted
	$(PYTHON) scripts/model_drive.py

step-convergence: extracted
	$(PYTHON) scripts/step_convergence.py

plots:
	$(PYTHON) scripts/plots.py

signoff: logic layout
	@mkdir -p build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "make: signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

test: unit-tests logic-test model-check signoff

shifter: logic layout
	signoff sim $(CONFIG) shifter --corner $(CORNER) --samples 0
	@grep -E "^shifter: (code_90|state)" build/signoff/phase_shifter.sim.shifter/spec/shifter/$(CORNER)/command.log

tables: extracted
	$(PYTHON) scripts/gmid_tables.py build/tables/gmid.csv
	$(PYTHON) scripts/corner_table.py --extracted build/tables/corner_table.csv

unit-bench:
	scripts/devsim ff_cold benches/blocks/unit.sp build/blocks/unit.ff_cold

unit-corners:
	$(PYTHON) benches/blocks/unit_corners.py

detector-bench detector_step-bench mixer-bench comparator-bench: %-bench:
	@for corner in $$($(PYTHON) -c 'from fenbeam.corners import CORNERS; print(*CORNERS)'); do \
	  echo "make: $* bench at $$corner"; \
	  scripts/devsim $$corner benches/blocks/$*.sp build/blocks/$*.$$corner || exit 1; \
	done

detector-offset:
	$(PYTHON) benches/blocks/detector_offset.py tt 16

dac-reference:
	@scripts/devsim tt benches/blocks/dac_reference.sp build/blocks/dac_reference.tt
	@for seed in 1 2 3 4 5 6 7 8; do \
	  echo "make: dac_reference at tt, mismatch seed $$seed"; \
	  DEVSIM_MISMATCH=1 DEVSIM_SEED=$$seed scripts/devsim tt benches/blocks/dac_reference.sp \
	    build/blocks/dac_reference.seed$$seed || exit 1; \
	done

clean:
	rm -rf build

.PHONY: flow
flow:
	$(PYTHON) scripts/flow_logic.py
