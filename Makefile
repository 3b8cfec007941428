PYTHON ?= python3
PIP := $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore
CONFIG := signoff/bhatrimsense.toml
CONFIGS := signoff/sa_core.toml $(CONFIG)
GENERATED := macro/array.spice benches/checkerboard.sp benches/access.sp benches/energy.sp benches/leakage.sp \
             benches/wordline.sp benches/hold.sp benches/setup.sp

.PHONY: all setup generate check-generated test layout kit-rules checkerboard signoff ci history trim-sweep hold setup-time crossings sweep lock

all: generate layout

# PYTHON PACKAGES
# The layout script needs the klayout module and the tests need pytest; a new
# machine may lack either.
setup:
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PIP) klayout
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PIP) pytest

# GENERATED NETLISTS AND DECKS
macro/array.spice: macro/make_array.py
	$(PYTHON) macro/make_array.py $@

benches/checkerboard.sp benches/access.sp benches/energy.sp benches/leakage.sp benches/wordline.sp benches/hold.sp \
    benches/setup.sp: benches/make_decks.py
	$(PYTHON) benches/make_decks.py

generate: $(GENERATED)

# The committed outputs must be what their generators write now.
check-generated:
	$(PYTHON) macro/make_array.py
	$(PYTHON) benches/make_decks.py
	git diff --exit-code -- $(GENERATED)

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# DRAWN CORE
# The core is drawn from the cell netlists with the kit's PCells; its GDS and
# the schematic that LVS reads go to build/ and are never committed.
layout: setup build/sa_core.gds

build/sa_core.gds: layout/sa_core.py cells/sense_amp.spice cells/sa_core.spice design/design.spice
	$(PYTHON) layout/sa_core.py $@

kit-rules: layout
	$(PYTHON) layout/kit_rules.py build/sa_core.gds

# MAIN JOB
checkerboard: generate layout
	signoff sim $(CONFIG) checkerboard --corner tt

# SIGN-OFF
# Every configuration runs even when an earlier one fails.
signoff: generate layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

ci: check-generated test kit-rules signoff

# OUTSIDE CI
# The untrimmed offset after Q held 1 and after it held 0, on 10 dies.
history: generate layout
	signoff sim $(CONFIG) history --corner tt --samples 10
	signoff sim $(CONFIG) history --corner ss_cold --samples 10

# The step of 8 trim codes at each corner against the same die's step at 25 C
# and 0.6 V, on 10 dies.
trim-sweep: generate layout
	$(PYTHON) sweeps/trim_step.py

# The hold time of A, D, WE and CE after the CLK fall, at the slow corner.
hold: generate layout
	signoff sim $(CONFIG) hold --corner ss_cold

# The setup time of A, D, WE and CE before the CLK rise, at both process ends.
setup-time: generate layout
	signoff sim $(CONFIG) setup --corner ss_cold
	signoff sim $(CONFIG) setup --corner ff_hot

# Each block's shortest benches at the crossings of the specification's
# ranges: slow and cold at the high supply, fast and hot at the low supply,
# and the wire loads of the other extreme against each process extreme.
CROSSINGS := "ss_cold vdd=0.66" "ff_hot vdd=0.55" "ss_cold wire=0.9" "ff_hot wire=1.1"
# Every run is made, and the target fails if any of them did.
crossings: generate layout
	@status=0; for crossing in $(CROSSINGS); do set -- $$crossing; \
	  for bench in access wordline; do signoff sim $(CONFIG) $$bench --corner $$1 --at $$2 || status=1; done; \
	  for bench in offset column; do signoff sim $(CONFIG) $$bench --corner $$1 --at $$2 --samples 2 || status=1; done; \
	  signoff sim signoff/sa_core.toml core_offset --corner $$1 --at $$2 --samples 2 || status=1; \
	done; exit $$status

# The datasheet's curves, each into a CSV file and a PNG plot in doc/ that name
# the commands behind them: standby leakage at 85 C, read failure against
# bitline split from the model, offset spread against VDD minus VPRE, and the
# trim step and worst trimmed offset at each corner. Every sweep runs, and the
# target fails if any of them did.
SWEEPS := leakage read_yield offset_vs_dvpre trim_step
sweep: generate
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PIP) matplotlib
	@status=0; for sweep in $(SWEEPS); do $(PYTHON) sweeps/$$sweep.py || status=1; done; exit $$status

# Refreshes the project's copy of the locked rows; never run in CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .
