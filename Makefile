# NEMIL: build, tests, benches

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/nemil.toml

include mk/rtl.mk

.PHONY: all deps test loop ring finestep crossings review bringup devcost signoff clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# unit tests of the measurement code and the RTL
test: deps rtl
	$(PYTHON) -m pytest -q tests

# closed loop at one corner, with the lock transient of the settling run and the transistor run
LOOP_RUN = build/signoff/nemil.sim.loop/spec/loop/$(CORNER)
# supply of each corner, for the plots' half-supply crossings
VDD_tt = 1.2
VDD_slow = 1.14
VDD_fast = 1.26

loop: deps rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m nemil.loopplot --vdd $(VDD_$(CORNER)) --settle $(LOOP_RUN)/settle/settle.txt build/loop_settle_$(CORNER).png
	$(PYTHON) -m nemil.loopplot --vdd $(VDD_$(CORNER)) $(LOOP_RUN)/loop/loop.txt build/loop_$(CORNER).png
	@echo "results: build/signoff/nemil.sim.loop/spec/table.md, plots: build/loop_settle_$(CORNER).png build/loop_$(CORNER).png"

# tuning curves at one corner
ring: deps
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)
	$(PYTHON) -m nemil.ringplot build/signoff/nemil.sim.ring/spec/ring/$(CORNER)/ring_tuning.csv build/ring_$(CORNER).png

# free ring's period against fine steps across a carry, at one corner
finestep:
	benches/handrun.sh benches/fine_step.sp $(CORNER) build/finestep/$(CORNER)
	@grep -aE '^(period|lost|kick)_ps_[0-9] = ' build/finestep/$(CORNER)/run.log

# slowest and fastest ring setting at all 36 crossings of process, supply and temperature
crossings:
	mkdir -p build && benches/crossings.sh benches/range.sp build/crossings fmin_mhz fmax_mhz | tee build/crossings.md

# short decks behind the design review table, at the typical corner
review: rtl
	benches/handrun.sh benches/dcc_sign.sp tt build/review/dcc_sign
	@grep -aE '^(cmp_when|cmp_high|cmp_low|sum_minus)[a-z0-9_]* = ' build/review/dcc_sign/run.log

# bring-up: closed loop with the blocks named in BEHAVIOURAL as stand-ins
BEHAVIOURAL ?= pulsegen bbpd idac ring div8 outbuf dccdet
bringup: rtl
	benches/handrun.sh benches/loop.sp $(CORNER) build/bringup/$(CORNER) $(BEHAVIOURAL)
	$(PYTHON) -m nemil.loopmeas build/bringup/$(CORNER)/loop.txt --loop-deck --vdd 1.2 \
	    --tref-ns 13.3333 --gate 8 --window 4 --lag 4 \
	    --stop-ns $$(sed -n 's/^tstep_ns = //p' build/bringup/$(CORNER)/run.log)

# cost of one transistor evaluation on this machine
devcost:
	benches/devcost.sh build/devcost

signoff: deps rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
