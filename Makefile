# Tobrel: build, the main job and the tests.
#   make rtl        compile the controller for ngspice's d_cosim (build/tobrel_ctrl.vvp)
#   make convert    the main job: whole-circuit conversion at typical (transistors + controller)
#   make modconv    the modulator alone converting fixed inputs at typical (about 40 minutes)
#   make supply-conversion  the whole-circuit conversion at VDDA 2.7, 3.3 and 3.6 V, and its change
#                   per volt between 2.7 and 3.6 V
#   make ramp-conversion    the whole-circuit conversion while VDDA falls from 3.6 to 2.7 V, against
#                   the steady runs of make supply-conversion (run that first)
#   make test       the project's own tests, then the sign-off run of every configuration
#   make logic      the controller's directed self-checking bench in Icarus
#   make unit       tests of the project's measurement code and tools
#   make signoff    signoff run on each configuration in signoff/
#   make layout     the drawn leaves' GDS (build/layout/) and their pictures (doc/)
#   make pex        the drawn leaves' extractions that signoff/tobrel.toml simulates (build/pex/):
#                   fingers merged, capacitors under 0.1 fF left out, the op-amp's RX as one resistor
#                   and selft=0 on the Kuijk network's npns
#   make crossings  each block's shortest bench at the corner crossings (benches/crossings.toml)

IVERILOG ?= iverilog
VVP      ?= vvp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl convert modconv supply-conversion ramp-conversion test logic unit signoff layout pex crossings clean

all: rtl

rtl: build/tobrel_ctrl.vvp

build/tobrel_ctrl.vvp: rtl/tobrel_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/tobrel_ctrl_tb.vvp: rtl/tobrel_ctrl.sv tb/tobrel_ctrl_tb.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

layout: build/layout/tobrel_opamp.gds build/layout/tobrel_kuijk.gds

build/layout/tobrel_opamp.gds: layout/tobrel_opamp.py
	klayout -zz -r $<

build/layout/tobrel_kuijk.gds: layout/tobrel_kuijk.py layout/tobrel_opamp.py
	klayout -zz -r $<

pex: build/pex/tobrel_opamp.spice build/pex/tobrel_kuijk.spice

build/pex/tobrel_opamp.spice: build/layout/tobrel_opamp.gds spice/tobrel_opamp.spice tools/extracted_merge.py
	@mkdir -p build/pex
	signoff extract signoff/tobrel_core.toml tobrel_opamp
	python3 tools/extracted_merge.py --series --cthresh 0.1f build/extracted/tobrel_opamp.spice $@

build/pex/tobrel_kuijk.spice: build/layout/tobrel_kuijk.gds spice/tobrel_kuijk.spice tools/extracted_npn.py tools/extracted_merge.py
	@mkdir -p build/pex
	signoff extract signoff/tobrel_core.toml tobrel_kuijk
	python3 tools/extracted_npn.py build/extracted/tobrel_kuijk.spice build/pex/tobrel_kuijk_npn.spice
	python3 tools/extracted_merge.py --cthresh 0.1f build/pex/tobrel_kuijk_npn.spice $@

convert: rtl pex
	signoff sim signoff/tobrel.toml conversion --corner tt

CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs
crossings: rtl pex
	signoff sim benches/crossings.toml opamp drift loop startup wakeup powerdown modulator race sample \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings

modconv:
	signoff sim benches/long.toml modconv --corner tt

SUPPLY_RUNS := build/supply-conversion/spec/supply_conversion
supply-conversion: rtl
	signoff sim benches/long.toml supply_conversion --corner tt --at vdd=2.7,3.3,3.6 -j 2 --out build/supply-conversion
	python3 benches/measure.py supply_conversion $(SUPPLY_RUNS)/tt_vdd_2.7 $(SUPPLY_RUNS)/tt_vdd_3.6

ramp-conversion: rtl
	signoff sim benches/long.toml ramp_conversion --corner tt --out build/ramp-conversion
	python3 benches/measure.py ramp_conversion build/ramp-conversion/spec/ramp_conversion/tt \
	  $(SUPPLY_RUNS)/tt_vdd_2.7 $(SUPPLY_RUNS)/tt_vdd_3.3 $(SUPPLY_RUNS)/tt_vdd_3.6

logic: build/tobrel_ctrl_tb.vvp
	$(VVP) -n $< | tee build/logic.log
	@grep -q '^failures = 0$$' build/logic.log

signoff: rtl layout pex
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: logic unit signoff

clean:
	rm -rf build
