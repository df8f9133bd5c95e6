PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BEHAVIOURAL := bias,cml_rx,ilfd,spd,order,cp,lpf,qtrim_dac,qdet,cml2cmos,tspc_div32

.PHONY: setup run test unit signoff pending bringup review spd-null spd-null-trim lockrange plot plot-tuning model-params settled-case layout extracted wiring quad pump free bands settled clean

# python packages the benches, tests and plots import
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, cocotb, spicelib, klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib "cocotb>=2.0" "spicelib==1.6.4" klayout

# the closed transistor loop at typical
run: setup
	$(SIGNOFF) sim signoff/malquad.toml loop --corner tt

test: setup unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every configuration at once: ilfd's core points (about 14 minutes, one of them 12 on one thread) run
# beside malquad's, whose loop bench sets the run's length. Each run's log is printed whole, in the
# configurations' order, once that run ends; a run that fails or cannot start fails the target
signoff: layout extracted
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; status=0; set -- $(CONFIGS); for pid in $$pids; do \
	  wait $$pid || status=1; cat build/logs/$$(basename $$1 .toml).log; shift; \
	done; exit $$status

# the loop with every block behavioural, or BLOCKS=... for some
bringup: setup
	$(PYTHON) benches/loop.py loop --bringup $(or $(BLOCKS),$(BEHAVIOURAL)) --rundir build/bringup

# the drawn ilfd, by PYTHON_EXE (a python with the klayout module), else python3
layout: build/gds/ilfd.gds

LAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))
build/gds/ilfd.gds: layout/ilfd.py
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { echo "layout: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/ilfd.py --out $@

# Magic's extraction of the drawn ilfd, its parallel fingers joined into one device each
extracted: build/extracted/ilfd.merged.spice

build/extracted/ilfd.merged.spice: build/gds/ilfd.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/ilfd.toml ilfd -D ilfd_extracted= --out build/signoff/extract
	$(PYTHON) layout/merge_fingers.py build/extracted/ilfd.spice $@

# what the drawn wiring adds: each tank node's extracted capacitance, and every bank code's frequency
# on the schematic and on the extraction from the core bench at tt and 27 C (about 10 CPU minutes each)
wiring: setup extracted
	$(PYTHON) layout/wiring.py nodes build/extracted/ilfd.merged.spice
	@mkdir -p build/wiring
	$(SIGNOFF) sim signoff/ilfd.toml core --corner tt --at temp=27 --schematic --out build/wiring/schematic -j $(or $(JOBS),2) > build/wiring.schematic.log
	$(SIGNOFF) sim signoff/ilfd.toml core --corner tt --at temp=27 --out build/wiring/extracted -j $(or $(JOBS),2) > build/wiring.extracted.log
	$(PYTHON) layout/wiring.py codes build/wiring.schematic.log build/wiring.extracted.log

# the quad bench (benches/quad.py) at ss: 51 to 56 CPU minutes a mismatch sample and amplitude, more
# than the sign-off's run can carry, so it runs from a copy of signoff/malquad.toml with its bench added
QUAD_SAMPLES ?= 2
QUAD_AIN ?= 0.2
quad: setup
	@mkdir -p build/quad
	@{ cat signoff/malquad.toml; printf '\n[[bench]]\nname = "quad"\ncommand = "python3 benches/quad.py"\n'; \
	  printf 'cell = ["bias", "cml_rx", "ilfd", "spd", "order", "cp", "lpf", "qtrim_dac", "qdet", "cml2cmos", "tspc_div32", "coil_pi"]\nminutes = 240\n'; } > build/quad/malquad.toml
	$(SIGNOFF) sim build/quad/malquad.toml quad --corner ss --samples $(QUAD_SAMPLES) --at ain=$(QUAD_AIN) -j $(or $(JOBS),2)

# the free bench (benches/free.py) at every corner and both temperature ends: 41 to 79 CPU minutes a
# point, more than the sign-off's run can carry, so it runs from a copy of signoff/malquad.toml with its
# bench added
free: setup extracted
	@mkdir -p build/free
	@{ cat signoff/malquad.toml; printf '\n[[bench]]\nname = "free"\ncommand = "python3 benches/free.py"\n'; \
	  printf 'cell = ["bias", "cml_rx", "ilfd", "spd", "order", "cp", "lpf", "qtrim_dac", "qdet", "cml2cmos", "tspc_div32", "coil_pi"]\nminutes = 320\n'; } > build/free/malquad.toml
	$(SIGNOFF) sim build/free/malquad.toml free --corner tt,ss,ff --out build/free/sim -j $(or $(JOBS),2)

# core b's band at every code once the tanks have settled, as the search counts it (benches/free.py
# --bands, 150 ns runs at the preset, injection off) at ss, 1.71 V, 125 C; about 5 CPU minutes a code
bands: setup extracted
	@mkdir -p build/bands
	@{ cat signoff/malquad.toml; printf '\n[[bench]]\nname = "bands"\ncommand = "python3 benches/free.py --bands 0-15"\n'; \
	  printf 'cell = ["bias", "cml_rx", "ilfd", "spd", "order", "cp", "lpf", "qtrim_dac", "qdet", "cml2cmos", "tspc_div32", "coil_pi"]\nminutes = 320\n'; } > build/bands/malquad.toml
	$(SIGNOFF) sim build/bands/malquad.toml bands --corner ss --out build/bands/sim -j $(or $(JOBS),2)

# the closed transistor loop held 300 ns with no step at one corner and temperature (build/settled/),
# lock read once the tanks have settled (benches/settled.toml)
SETTLED_CORNER ?= ss
SETTLED_TEMP ?= -40
settled: setup extracted
	$(SIGNOFF) sim benches/settled.toml settled --corner $(SETTLED_CORNER) --at temp=$(SETTLED_TEMP) --out build/settled/$(SETTLED_CORNER)_$(SETTLED_TEMP) -j $(or $(JOBS),2)

# the pump bench (benches/pump.py) and its rows at one corner, PUMP_SAMPLES above 0 for a mismatch run
PUMP_CORNER ?= tt
PUMP_SAMPLES ?= 0
pump: setup extracted
	$(SIGNOFF) sim signoff/malquad.toml pump --corner $(PUMP_CORNER) --samples $(PUMP_SAMPLES) --out build/pump/$(PUMP_CORNER) -j $(or $(JOBS),2)

# block and design-review benches at typical, each a plain deck; figures land in build/review/NAME.log.
# The buffer bench takes its supply from the corner, so it runs through signoff sim only
REVIEW := order ckok spd rx bias div qtrim_dac qtrim qtrim_settle qdet lockrange vtune_coupling
review: $(REVIEW:%=build/review/%.log)

build/review/%.log: benches/%.sp $(wildcard cells/*.spice)
	@mkdir -p build/review/$*
	cd build/review/$* && ngspice -b ../../../benches/$*.sp > ../$*.log 2>&1 || { tail -5 ../$*.log; exit 1; }
	@grep -E "^[a-z_0-9]+ = " $@ | sed "s/^/$*: /"

# a block deck at another corner of the locked limits (build/review/spd.ss.log); CORNER_ARGS_deck_corner
# holds the deck's own values at that corner, as sed expressions
CORNER_ARGS_spd_ss := -e 's/rxcm=1.61/rxcm=1.53/' -e 's/ain=0.75/ain=0.62/'
CORNER_ARGS_spd_ff := -e 's/rxcm=1.61/rxcm=1.68/' -e 's/ain=0.75/ain=0.82/'

define corner_rule
build/review/%.$(1).log: benches/%.sp benches/corner.sh $$(wildcard cells/*.spice)
	@mkdir -p build/review/$$*.$(1)
	sh benches/corner.sh $(1) $$< -e 's#\.\./cells/#../../../cells/#' $$(CORNER_ARGS_$$*_$(1)) > build/review/$$*.$(1)/deck.sp
	cd build/review/$$*.$(1) && ngspice -b deck.sp > ../$$*.$(1).log 2>&1 || { tail -5 ../$$*.$(1).log; exit 1; }
	@grep -E "^[a-z_0-9]+ = " $$@ | sed "s/^/$$*.$(1): /"
endef
$(foreach corner,ss ff,$(eval $(call corner_rule,$(corner))))

# the core-plus-SPD null run closed through the pump (R2, C1) at both ends of vtune, a quarter and
# three quarters of the supply, on the extracted ilfd; four passes took 46 to 51 CPU minutes an end at
# tt and ss on the schematic. NULL_CORNER=ss or ff for the others. The bank code and the first pass's
# centre come from the search on the extracted ilfd at that corner (benches/search.toml, 8 to 13 CPU
# minutes), the centre being core a's free-running frequency at the kept code moved to that vtune
# along the fitted gain; the step sets how far the first pass reaches either side of it (at ff a
# three-pass run on the schematic found no upper edge within 50 MHz of its last locked point)
NULL_CORNER ?= tt
NULL_STEP_tt := 80e6
NULL_STEP_ss := 56e6
NULL_STEP_ff := 100e6
NULL_VTF_lo := 0.25
NULL_VTF_hi := 0.75
spd-null: build/review/spd_null.$(NULL_CORNER).lo.log build/review/spd_null.$(NULL_CORNER).hi.log

# the same at ss with the quadrature trim at the code that nulls the loop bench's untrimmed error there
# (build/review/spd_null.ss.trim.lo.log). The loop bench reads 1.60 deg at ss, and the null run's cores
# lock with b about 0.7 deg late at trim mid, so b is moved earlier. One core's phase moves by
# 0.5 asin(d/W): W = 57.3 MHz (the model's fit at ss) needs d = -3.20 MHz of a against b, and
# benches/qtrim.sp at ss (bank 2, as here) reads -0.32 MHz a code above mid, so code 74 (-3.27 MHz)
NULL_TRIM_CODE_ss := 74
# at tt and ff the same code, ten steps above mid as at ss: a trimmed code of the size ss needs, not
# one derived from those corners' own untrimmed error (NULL_TRIM_CORNER=tt|ff)
NULL_TRIM_CODE_tt := 74
NULL_TRIM_CODE_ff := 74
spd-null-trim: build/review/spd_null.$(or $(NULL_TRIM_CORNER),ss).trim.lo.log build/review/spd_null.$(or $(NULL_TRIM_CORNER),ss).trim.hi.log

# the search on the extracted ilfd at a corner (build/search/ss.log)
build/search/%.log: benches/search.toml benches/loop.py build/extracted/ilfd.merged.spice
	rm -rf build/search/$*
	mkdir -p build/search
	$(SIGNOFF) sim benches/search.toml search --corner $* --out build/search/$* -j 1 > build/search/$*.sim.log
	cp build/search/$*/spec/search/$*/command.log $@

define null_rule
build/review/spd_null.$(1)$(3).$(2).log: benches/spd_null.sp benches/corner.sh benches/null_args.py build/search/$(1).log $$(wildcard cells/*.spice)
	@mkdir -p build/review/spd_null.$(1)$(3).$(2)
	sh benches/corner.sh $(1) $$< -e 's#\.\./cells/ilfd\.spice#../../extracted/ilfd.merged.spice#' \
		-e 's#\.\./cells/#../../../cells/#' -e 's/^let fstep = .*/let fstep = $$(NULL_STEP_$(1))/' \
		-e 's/vtf=0.5 /vtf=$$(NULL_VTF_$(2)) /' -e 's/ code=64$$$$/ code=$(4)/' > build/review/spd_null.$(1)$(3).$(2)/deck.in.sp
	grep -q ' code=$(4)$$$$' build/review/spd_null.$(1)$(3).$(2)/deck.in.sp
	grep -q '^\.include \.\./\.\./extracted/ilfd\.merged\.spice$$$$' build/review/spd_null.$(1)$(3).$(2)/deck.in.sp
	$(PYTHON) benches/null_args.py build/search/$(1).log build/review/spd_null.$(1)$(3).$(2)/deck.in.sp \
		--corner $(1) --vtf $$(NULL_VTF_$(2)) > build/review/spd_null.$(1)$(3).$(2)/deck.sp
	cd build/review/spd_null.$(1)$(3).$(2) && ngspice -b deck.sp > ../spd_null.$(1)$(3).$(2).log 2>&1 || { tail -5 ../spd_null.$(1)$(3).$(2).log; exit 1; }
	@grep -E "^[a-z_0-9]+ = " $$@ | sed "s/^/spd_null $(1)$(3) $(2): /"
endef
$(foreach corner,tt ss ff,$(foreach end,lo hi,$(eval $(call null_rule,$(corner),$(end),,64))))
$(foreach corner,tt ss ff,$(foreach end,lo hi,$(eval $(call null_rule,$(corner),$(end),.trim,$(NULL_TRIM_CODE_$(corner))))))

# the model's parameter set at tt that the logic bench closes around, from the sign-off's own model
# bench on the extracted ilfd (the run writes params.json in its point's folder)
model-params: setup extracted
	rm -rf build/model_params
	$(SIGNOFF) sim signoff/malquad.toml model --corner tt --out build/model_params -j $(or $(JOBS),2) > build/model_params.log
	@test "$$(find build/model_params -name params.json | wc -l)" = 1 || { echo "model-params: expected one params.json under build/model_params"; exit 1; }
	cp "$$(find build/model_params -name params.json)" tests/cases/model_tt.json

# the settled-band cold-lock case of the sign-off (bench cold_settled): the model bench's parameter set at
# ss with core b's bands from make bands, which must have run first (scripts/settled_case.py)
BANDS_LOG := build/bands/sim/spec/bands/ss/command.log
settled-case: setup extracted
	@test -f $(BANDS_LOG) || { echo "settled-case: no $(BANDS_LOG); run make bands first"; exit 1; }
	rm -rf build/model_params_ss
	$(SIGNOFF) sim signoff/malquad.toml model --corner ss --out build/model_params_ss -j $(or $(JOBS),2) > build/model_params_ss.log
	@test "$$(find build/model_params_ss -name params.json | wc -l)" = 1 || { echo "settled-case: expected one params.json under build/model_params_ss"; exit 1; }
	$(PYTHON) scripts/settled_case.py "$$(find build/model_params_ss -name params.json)" $(BANDS_LOG) \
		--run "make bands on the cells and extracted ilfd of $$(git rev-parse --short HEAD)" > build/model_ss_settled.json
	mv build/model_ss_settled.json tests/cases/model_ss_settled.json

# lock range and pull at every corner, both temperature ends, 200 and 600 mVppd, with the
# drain-injection case at typical; each edge to 2 MHz, 12 to 16 CPU minutes a point, about 200 in
# all, JOBS decks at a time
lockrange:
	$(PYTHON) benches/lockrange.py --drain --jobs $(or $(JOBS),2) --rundir build/lockrange

# doc/img/lock_tt.png from the loop run that make run leaves
plot: setup
	$(PYTHON) scripts/plot_lock.py build/signoff/malquad.sim.loop/spec/loop/tt

# doc/img/tuning_tt.png from a run of benches/tuning.sp at typical, about 25 CPU minutes
plot-tuning: setup
	$(PYTHON) scripts/plot_tuning.py

clean:
	rm -rf build
