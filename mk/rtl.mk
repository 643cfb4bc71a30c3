# Controller RTL: Icarus build for d_cosim and the RTL testbenches

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   := build/rtl
IVERILOG    ?= iverilog

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/nemil_ctrl.vvp $(RTL_BUILD)/nemil_ctrl_tracking.vvp

$(RTL_BUILD)/nemil_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nemil_ctrl -o $@ $(RTL_SOURCES)

# The same controller started in its tracking gear, for the loop bench's
# transistor run that starts in lock. The ring is already in phase there, so
# one pull cycle does, which starts the loops three reference cycles earlier.
$(RTL_BUILD)/nemil_ctrl_tracking.vvp: $(RTL_SOURCES) mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nemil_ctrl -Pnemil_ctrl.START_TRACKING=1 -Pnemil_ctrl.PULL_CYCLES=1 -o $@ $(RTL_SOURCES)

rtl-test:
	python3 -m pytest -q tests/test_rtl.py

# Hand run of the d_cosim demo. The include names the .vvp as $ROOT/...,
# which the sign-off tool fills in, so here we fill it in with sed.
RTL_RUN ?= /tmp/nemil_run_rtl

.PHONY: rtl-demo

rtl-demo: rtl
	@mkdir -p $(RTL_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RTL_RUN)/
	sed 's|\$$ROOT|$(CURDIR)|g' benches/ctrl_cosim.inc > $(RTL_RUN)/ctrl_cosim.inc
	cp benches/ctrl_cosim_demo.sp $(RTL_RUN)/
	cd $(RTL_RUN) && PDK=ihp-sg13g2 ngspice -b ctrl_cosim_demo.sp > ctrl_cosim_demo.log 2>&1
	@grep -E '^[a-z_]+ = ' $(RTL_RUN)/ctrl_cosim_demo.log
