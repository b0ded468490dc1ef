# Elstak library

SHELL := /bin/bash
CARGO ?= cargo
ELSTAK := target/release/elstak
CONFIG := signoff/elstak.toml
PROBES := CINV TGMUX
PROBE_CHECKS := drc,abutment,lvs,pex,lef,original

.PHONY: all engine cells probes lef extract unit probe signoff test clean

all: cells

engine:
	$(CARGO) build --release --locked

cells: engine
	$(ELSTAK) library --out build

probes: engine
	for family in $(PROBES); do $(ELSTAK) cell $$family --out build/probe || exit 1; done

# Copy rebuilt abstracts over the committed ones after a layout change; rebuilt compares them.
lef: cells
	cp build/lef/*.lef lef/

extract: cells
	signoff extract $(CONFIG)

unit:
	time $(CARGO) test --release --locked

# The probes run only the drawn checks, so their verdict is SIGNOFF PARTIAL; a failed check still fails.
probe: cells probes
	time signoff run signoff/probe.toml --only $(PROBE_CHECKS)

signoff: cells
	time signoff run $(CONFIG)

test: cells
	$(MAKE) --no-print-directory unit probe signoff

clean:
	rm -rf build
