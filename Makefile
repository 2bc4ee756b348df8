# gullclock build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gullclock.toml
BUILD := build

.PHONY: all ci test test-python test-rtl test-reset test-cosim lint loop agree dco-long bench-% signoff pending plots clean

all: test

# unit tests of the measurement code and the logic
test: test-python test-rtl test-reset test-cosim lint

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(BUILD)/rtl/tb_loopf_trim.vvp $(BUILD)/rtl/tb_ctrl.vvp
	vvp -n $(BUILD)/rtl/tb_loopf_trim.vvp
	vvp -n $(BUILD)/rtl/tb_ctrl.vvp

$(BUILD)/rtl/tb_loopf_trim.vvp: tests/rtl/tb_loopf_trim.sv rtl/gc_loopf.sv rtl/gc_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/rtl/tb_ctrl.vvp: tests/rtl/tb_ctrl.sv $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test-reset: $(BUILD)/rtl/tb_reset.vvp
	vvp -n $<

$(BUILD)/rtl/tb_reset.vvp: tests/rtl/tb_reset.sv $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test-cosim:
	$(PYTHON) tests/cosim/smoke.py --build $(BUILD)/cosim

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-PINCONNECTEMPTY rtl/*.sv --top-module gc_ctrl

# closed loop at the typical corner
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# the dco bench with its seeded mismatch and supply runs, and the settling at both temperature
# ends, at every corner; about an hour of CPU a corner and temperature end, so it stays outside CI
dco-long:
	$(SIGNOFF) sim $(CONFIG) dco -D dco_runs=--long --out $(BUILD)/dco-long

# the loop bench's locked deck at its largest step and at 0.7 of it, at tt and ss, from the
# presets without the settling run; each corner prints its figures side by side on the
# "step study" line, and rows that the study does not feed report missing figures
.PHONY: step-study
step-study:
	-GC_LOOP_STEP_STUDY=1 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/step-study/tt
	-GC_LOOP_STEP_STUDY=1 $(SIGNOFF) sim $(CONFIG) loop --corner ss --out $(BUILD)/step-study/ss
	@for corner in tt ss; do \
		grep -h "step study" $(BUILD)/step-study/$$corner/spec/loop/$$corner/command.log || exit 1; \
	done

# the agree bench at the typical corner
agree:
	$(SIGNOFF) sim $(CONFIG) agree --corner tt

bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

# datasheet plots from the sign-off run's folders; they need matplotlib, which CI does not use
RUNS ?= build/signoff/gullclock/spec
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py --dco $(RUNS)/dco/tt_temp_0 --loop $(RUNS)/loop/tt
	$(PYTHON) tools/plot_noise.py $(RUNS)/model/tt

# whole sign-off, as CI runs it
signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending: figures not yet met and parts not yet built"
	@cat signoff/pending

ci: test pending signoff

clean:
	rm -rf $(BUILD)
