PYTHON ?= python3
CONFIG := signoff/bhatrimsense.toml
GENERATED := macro/array.spice benches/checkerboard.sp benches/access.sp benches/energy.sp

.PHONY: all generate check-generated test checkerboard signoff ci lock

all: generate

# GENERATED NETLISTS AND DECKS
macro/array.spice: macro/make_array.py
	$(PYTHON) macro/make_array.py $@

benches/checkerboard.sp benches/access.sp benches/energy.sp: benches/make_decks.py
	$(PYTHON) benches/make_decks.py

generate: $(GENERATED)

# The committed outputs must be what their generators write now.
check-generated:
	$(PYTHON) macro/make_array.py
	$(PYTHON) benches/make_decks.py
	git diff --exit-code -- $(GENERATED)

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# MAIN JOB
checkerboard: generate
	signoff sim $(CONFIG) checkerboard --corner tt

# SIGN-OFF
signoff: generate
	signoff run $(CONFIG)

ci: check-generated test signoff

# Refreshes the project's copy of the locked rows; never run in CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .
