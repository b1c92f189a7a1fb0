# begam: make typ, make corners, make test
PYTHON ?= python3
CONFIG := signoff/begam.toml
SIM := signoff sim $(CONFIG)

.PHONY: test typ corners idle startup comparator mc steps blocks crossings

test:
	$(PYTHON) -m pytest -q tests

typ:
	$(SIM) modulator --corner tt --out build/typ

corners:
	for corner in tt slow fast; do $(SIM) modulator --corner $$corner --out build/corners-$$corner || exit 1; done

idle:
	$(SIM) idle --corner tt --out build/idle

startup:
	for corner in tt slow fast; do $(SIM) startup --corner $$corner --out build/startup-$$corner || exit 1; done

comparator:
	$(SIM) comparator --corner slow --out build/comparator
	for corner in tt slow fast; do $(SIM) comparator_adder --corner $$corner --out build/comparator_adder-$$corner || exit 1; done

# 40 fixed-seed mismatch samples of both comparators and the ladder, slow, 1.14 V, 0 and 85 C
mc:
	$(SIM) comparator --corner slow --samples 40 --at temp=0,85 -j 8 --out build/mc

steps:
	for bench in int1_step int2_step adder_step; do \
	  for corner in tt slow fast; do $(SIM) $$bench --corner $$corner --out build/$$bench-$$corner || exit 1; done; \
	done

blocks:
	for bench in clocks dac; do $(SIM) $$bench --corner slow --out build/$$bench || exit 1; done

# each block's shortest bench once at the five crossings, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py
