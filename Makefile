# colpittsfracpll
PYTHON := build/venv/bin/python
CONFIG := signoff/pll.toml
CORNER ?= tt
# signoff's -j: CPUs capped by a cgroup quota (tools/cores)
CORES ?= $(shell tools/cores)

.PHONY: setup tables test unit rtl signoff loop loop-direct agreement offset channels bench design-benches clean

setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

tables: setup
	for corner in tt ss_hot ff_cold; do $(PYTHON) design/gmid.py --corner $$corner; $(PYTHON) design/delay.py --corner $$corner; done

unit: setup
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

rtl: setup
	$(MAKE) -C rtl test PYTHON=$(abspath $(PYTHON))

test: unit rtl
	signoff run -j $(CORES) $(CONFIG)

# the main job: the loop bench at one corner (the two-run fallback, as in CI)
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole loop on transistors in one run, over 30 CPU minutes, outside CI
loop-direct: setup
	PLL_LOOP=direct signoff sim $(CONFIG) loop --corner $(CORNER)

# the model against the direct run at tt, step_error_pct as the loop bench prints it, outside CI
agreement: setup
	signoff sim design/agreement.toml agreement --corner tt

# the detector's offset and the trim's reach on the loop's own edges at one corner, as CI runs it at every corner
# and in five samples
offset: setup
	signoff sim signoff/pll.toml offset --corner $(CORNER) --samples 0

# the loop bench's two-run fallback at tt on six channels, outside CI (about 22 CPU minutes each), and doc/channels.rst
channels: setup
	$(PYTHON) doc/channels.py run
	$(PYTHON) doc/channels.py write

# the DTC's edge jitter in a transient with seeded noise currents, outside CI, and doc/dtc_jitter.rst
JITTER_CORNERS ?= tt
.PHONY: dtc-jitter
dtc-jitter: setup
	$(PYTHON) doc/dtc_jitter.py $(JITTER_CORNERS)

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# bias and divider benches at every corner, outside CI, recorded in doc/design_benches.rst
design-benches: setup
	tools/design_benches

# the logic bench alone, outside signoff; LOGIC=model runs the cases with the model's Logic standing in for the RTL
LOGIC ?= rtl
.PHONY: logic
logic: setup
	$(PYTHON) benches/logic.py --logic $(LOGIC)

# the logic bench's corner parameter table, tests/cases/parameters_CORNER.json, one model bench run a corner
# (about 20 CPU minutes each, two ngspice runs at a time), outside CI
LOGIC_CORNERS ?= tt ss_hot ff_cold
.PHONY: logic-parameters
logic-parameters: setup
	build/venv/bin/python tools/logic_parameters $(LOGIC_CORNERS)

clean:
	rm -rf build
