# Tobrel: build, the main job and the tests.
#   make rtl        compile the controller for ngspice's d_cosim (build/tobrel_ctrl.vvp)
#   make convert    the main job: whole-circuit conversion at typical (transistors + controller);
#                   hours on one thread (README, Status)
#   make convert-core0  the same circuit cut after core 0's conversion (about 1 h 45 min)
#   make modconv    the modulator alone converting fixed inputs at typical (about 40 minutes)
#   make test       the project's own tests, then the sign-off run of every configuration
#   make logic      the controller's directed self-checking bench in Icarus
#   make unit       tests of the project's measurement code (benches/measure.py)
#   make signoff    signoff run on each configuration in signoff/

IVERILOG ?= iverilog
VVP      ?= vvp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl convert convert-core0 modconv test logic unit signoff clean

all: rtl

rtl: build/tobrel_ctrl.vvp

build/tobrel_ctrl.vvp: rtl/tobrel_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/tobrel_ctrl_tb.vvp: rtl/tobrel_ctrl.sv tb/tobrel_ctrl_tb.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

convert: rtl
	signoff sim benches/long.toml conversion --corner tt

convert-core0: rtl
	signoff sim benches/long.toml core0 --corner tt

modconv:
	signoff sim benches/long.toml modconv --corner tt

logic: build/tobrel_ctrl_tb.vvp
	$(VVP) -n $< | tee build/logic.log
	@grep -q '^failures = 0$$' build/logic.log

signoff: rtl
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: logic unit signoff

clean:
	rm -rf build
