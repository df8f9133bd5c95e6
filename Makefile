PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BEHAVIOURAL := bias,cml_rx,ilfd,spd,order,cp,lpf,qtrim_dac,qdet,cml2cmos,tspc_div32

.PHONY: setup run test unit signoff pending bringup review spd-null plot clean

# python packages the benches, tests and plots import
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, cocotb" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib "cocotb>=2.0"

# the closed transistor loop at typical
run: setup
	$(SIGNOFF) sim signoff/malquad.toml loop --corner tt

test: setup unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# the loop with every block behavioural, or BLOCKS=... for some
bringup: setup
	$(PYTHON) benches/loop.py loop --bringup $(or $(BLOCKS),$(BEHAVIOURAL)) --rundir build/bringup

# block and design-review benches at typical, each a plain deck; figures land in build/review/NAME.log.
# The buffer bench takes its supply from the corner, so it runs through signoff sim only
REVIEW := order ckok spd cp rx bias div qtrim_dac qtrim qdet lockrange core
review: $(REVIEW:%=build/review/%.log)

build/review/%.log: benches/%.sp $(wildcard cells/*.spice)
	@mkdir -p build/review/$*
	cd build/review/$* && ngspice -b ../../../benches/$*.sp > ../$*.log 2>&1 || { tail -5 ../$*.log; exit 1; }
	@grep -E "^[a-z_0-9]+ = " $@ | sed "s/^/$*: /"

# the core-plus-SPD null run (R2), about 25 minutes on one core
spd-null: build/review/spd_null.log

# doc/img/lock_tt.png from the loop run that make run leaves
plot: setup
	$(PYTHON) scripts/plot_lock.py build/signoff/malquad.sim.loop/spec/loop/tt

clean:
	rm -rf build
