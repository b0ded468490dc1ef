# Elstak library

CARGO ?= cargo
ELSTAK := target/release/elstak
CONFIG := signoff/elstak.toml

.PHONY: all engine cells lef extract signoff test clean

all: cells

engine:
	$(CARGO) build --release --locked

cells: engine
	$(ELSTAK) library --out build

# Copy rebuilt abstracts over the committed ones after a layout change; rebuilt compares them.
lef: cells
	cp build/lef/*.lef lef/

extract: cells
	signoff extract $(CONFIG)

signoff: cells
	signoff run $(CONFIG)

test: cells
	$(CARGO) test --release --locked
	signoff run $(CONFIG)

clean:
	rm -rf build
