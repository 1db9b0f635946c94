# Phase shifter build and checks
CONFIG := signoff/phase_shifter.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all logic test unit-tests logic-test signoff shifter tables detector-bench mixer-bench comparator-bench unit-bench clean

all: logic

logic: build/rtl/cal_logic.vvp

build/rtl/cal_logic.vvp: rtl/cal_logic.sv scripts/build_logic.sh
	bash scripts/build_logic.sh

unit-tests:
	$(PYTHON) -m pytest -q tests/python

logic-test:
	$(MAKE) -C tests/logic

signoff: logic
	@mkdir -p build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "make: signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

test: unit-tests logic-test signoff

shifter: logic
	signoff sim $(CONFIG) shifter --corner $(CORNER) --samples 0
	@grep -E "^shifter: (code_90|state)" build/signoff/phase_shifter.sim.shifter/spec/shifter/$(CORNER)/command.log

tables:
	$(PYTHON) scripts/gmid_tables.py build/tables/gmid.csv
	$(PYTHON) scripts/corner_table.py build/tables/corner_table.csv

unit-bench:
	scripts/devsim ff_cold benches/blocks/unit.sp build/blocks/unit.ff_cold

detector-bench mixer-bench comparator-bench: %-bench:
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  echo "make: $* bench at $$corner"; \
	  scripts/devsim $$corner benches/blocks/$*.sp build/blocks/$*.$$corner || exit 1; \
	done

clean:
	rm -rf build
