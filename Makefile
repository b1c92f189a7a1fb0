# begam: make typ, make corners, make test
PYTHON ?= python3
CONFIG := signoff/begam.toml

.PHONY: test typ corners idle comparator steps

test:
	$(PYTHON) -m pytest -q tests

typ:
	signoff sim $(CONFIG) modulator --corner tt

corners:
	for corner in tt slow fast; do signoff sim $(CONFIG) modulator --corner $$corner || exit 1; done

idle:
	signoff sim $(CONFIG) idle --corner tt

comparator:
	signoff sim $(CONFIG) comparator --corner slow

steps:
	for bench in int1_step int2_step adder_step; do signoff sim $(CONFIG) $$bench --corner slow || exit 1; done
