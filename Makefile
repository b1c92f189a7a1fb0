# begam: make typ, make corners, make test
PYTHON ?= python3
CONFIG := signoff/begam.toml
SIM := signoff sim $(CONFIG)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: tone tone-doc test typ corners idle startup comparator comparator-adder-mc mc int1-mc steps blocks crossings layout layout-draw layout-png decim model sndr budget datasheet

# the simulated core is the drawn one, so every transistor run needs its extraction
EXTRACTED := build/extracted/begam_adder.spice build/extracted/begam_comparator.spice

# $(call sim,BENCH AND OPTIONS,OUT): signoff sim into OUT, with a line as each of its runs ends
# (signoff sim itself prints when the last one is done)
COMMA := ,
sim = $(PYTHON) scripts/watch.py $(2) -- $(SIM) $(1) --out $(2)

test:
	$(PYTHON) -m pytest -q tests

typ: $(EXTRACTED)
	$(call sim,modulator --corner tt,build/typ)

corners: $(EXTRACTED)
	for corner in tt slow fast; do $(call sim,modulator --corner $$corner,build/corners-$$corner) || exit 1; done

idle: $(EXTRACTED)
	$(call sim,idle --corner tt,build/idle)

startup: $(EXTRACTED)
	for corner in tt slow fast; do $(call sim,startup --corner $$corner,build/startup-$$corner) || exit 1; done

comparator: $(EXTRACTED)
	$(call sim,comparator --corner slow,build/comparator)
	for corner in tt slow fast; do $(call sim,comparator_adder --corner $$corner,build/comparator_adder-$$corner) || exit 1; done
	for corner in tt slow fast; do $(call sim,decision --corner $$corner,build/decision-$$corner) || exit 1; done
	for corner in tt slow fast; do $(call sim,comparator_memory --corner $$corner,build/comparator_memory-$$corner) || exit 1; done

# the quantizer through the real adder with 40 fixed-seed mismatch samples at fast, where the
# adder's output common mode shifts most; CI runs the same samples for threshold_error_adder_mismatch (60 mV)
comparator-adder-mc: $(EXTRACTED)
	$(call sim,comparator_adder --corner fast --samples 40 -j 3,build/comparator_adder-mc-fast)

# 40 fixed-seed mismatch samples of both comparators and the ladder, slow, 1.14 V, 0 and 85 C
mc: $(EXTRACTED)
	$(call sim,comparator --corner slow --samples 40 --at temp=0$(COMMA)85 -j 8,build/mc)

steps: $(EXTRACTED)
	for bench in int1_step int2_step adder_step; do \
	  for corner in tt slow fast; do $(call sim,$$bench --corner $$corner,build/$$bench-$$corner) || exit 1; done; \
	done

blocks: $(EXTRACTED)
	for bench in clocks dac; do $(call sim,$$bench --corner slow,build/$$bench) || exit 1; done

# int1's residual offset (drift_fs) over 40 fixed-seed mismatch samples at slow, outside CI
int1-mc: $(EXTRACTED)
	$(call sim,int1_step --corner slow --samples 40 -j 8,build/int1-mc)

# each block's shortest bench once at the five crossings, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py

# the core: draw, then match and extract each block (Magic leaves rhigh without nSD and EXTBlock)
$(EXTRACTED) &:
	$(MAKE) layout

layout: layout-draw
	signoff extract signoff/begam_adder.toml begam_adder
	signoff extract signoff/begam_comparator.toml begam_comparator

layout-draw:
	mkdir -p build/layout
	rm -f build/layout/begam_adder.gds build/layout/begam_comparator.gds
	$(MAGIC) layout/begam_adder.tcl </dev/null >build/layout/begam_adder.log 2>&1
	$(MAGIC) layout/begam_comparator.tcl </dev/null >build/layout/begam_comparator.log 2>&1
	test -s build/layout/begam_adder.gds && test -s build/layout/begam_comparator.gds
	$(PYTHON_EXE) layout/fix_gds.py build/layout/begam_comparator.gds

# pictures of the drawn blocks for doc/
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py doc/begam_adder.png build/layout/begam_adder.gds
	$(PYTHON_EXE) scripts/layout_png.py doc/begam_comparator.png build/layout/begam_comparator.gds

# the sinc3 decimator's self-checking testbench in Icarus, then the stock OpenROAD flow
decim:
	$(SIM) decim_bench --corner tt --out build/decim
	@echo "decim: the Icarus testbench has ended; the OpenROAD flow runs next"
	$(SIM) decim_flow --corner tt --out build/decim_flow

# the model's parameter file of one corner, from block runs on the netlist under test
CORNER ?= slow
PARAMS := build/model/$(CORNER)/begam_params.svh
model: $(EXTRACTED)
	$(call sim,model_params --corner $(CORNER),build/model-run-$(CORNER))
	mkdir -p build/model/$(CORNER)
	cp build/model-run-$(CORNER)/spec/model_params/$(CORNER)/begam_params.svh $(PARAMS)

# a coherent 2.5 kHz tone through the model, SNDR from a Hann-windowed FFT; the parameter file is
# made again only when a cell, netlist, bench or the parameter code is newer than it
PARAMS_INPUTS := $(wildcard cells/*.spice netlist/*.spice benches/*.sp benches/*.sp.in benches/*.spice) \
  begam/params.py signoff/begam.toml $(EXTRACTED)
$(PARAMS): $(PARAMS_INPUTS)
	$(MAKE) model CORNER=$(CORNER)

sndr: $(PARAMS)
	$(PYTHON) -m begam.model $(PARAMS) --levels=-20,-6,-3

# a coherent 2.5 kHz tone (bin 4 of 4096 clocks after 32 of warm-up) through the whole modulator on
# transistors with the extracted core, then the model on the same corner's parameters beside it;
# outside CI, one core, a few hours; the transient runs in segments of 64 clocks, each from the
# node voltages where the one before ended (begam.tone), and the block runs add 3 min
LEVEL ?= -3
TONE := build/tone/$(CORNER)_$(LEVEL)dBFS
tone: $(EXTRACTED)
	rm -rf $(TONE)
	$(call sim,tone --corner $(CORNER) --at dbfs=$(LEVEL) -j 1,$(TONE))
	$(PYTHON) -m begam.tone_report $(TONE)

# doc/tone.md from every run folder in build/tone
tone-doc:
	$(PYTHON) -m begam.tone_doc build/tone doc/tone.md

# the error budget at slow, written to doc/budget.md
budget: $(EXTRACTED)
	$(call sim,budget --corner slow,build/budget)
	cp build/budget/spec/budget/slow/budget.md doc/budget.md

# doc/datasheet.md from the last signoff run in build/signoff/begam, a power run and the model at slow
# (needs matplotlib and the drawn core from make layout); its inputs are checked before any run
datasheet: $(EXTRACTED)
	$(PYTHON) -m begam.datasheet --check
	@$(PYTHON_EXE) -c "import klayout.lay" || { echo "make datasheet: $(PYTHON_EXE) has no klayout module: run '$(PYTHON_EXE) -m pip install klayout'"; exit 1; }
	$(call sim,power --corner tt,build/power)
	$(MAKE) build/model/slow/begam_params.svh CORNER=slow
	$(PYTHON_EXE) scripts/layout_png.py doc/begam_core.png build/layout/begam_adder.gds \
	  build/layout/begam_comparator.gds build/layout/begam_comparator.gds
	$(PYTHON) -m begam.datasheet --spec build/signoff/begam --power build/power/spec/power/tt/run.log \
	  --params build/model/slow/begam_params.svh
