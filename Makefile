# cuedrive build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := loop thd noise step offset idd transfer overload sequence startup
JOBS ?= $(shell nproc)

.PHONY: all deps test signoff check typical clean

all: tables rtl layout build/model/cuedrive.osdi

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D)
	@touch $@

include $(wildcard mk/*.mk)

test: deps rtl
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; the open rows print afterwards either way.
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

check: test signoff

# The benches run side by side, one ngspice thread each, as in the sign-off run.
typical: deps all
	$(SIGNOFF) sim signoff/cuedrive.toml $(TYPICAL_BENCHES) --corner tt -j $(JOBS) --out build/typical

clean:
	rm -rf build
