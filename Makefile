# Elstak library

SHELL := /bin/bash
CARGO ?= cargo
ELSTAK := target/release/elstak
CONFIG := signoff/elstak.toml
PROBES := CINV TGMUX
PROBE_CHECKS := drc,abutment,lvs,pex,lef,original
ROW_CELLS := INV_S1 NAND2_S1 DFFR_S1 DFFR_N1 TIEHI TAP FILL

.PHONY: all engine cells probes lef extract char views lib qcrit stack-short pin-access block block-tests block-picture unit probe signoff test clean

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
	time signoff extract $(CONFIG)

# Characterise every cell at every locked corner from the extracted netlists into build/lib.
char: engine
	time $(ELSTAK) char

# Views made from the committed Liberty: Verilog with specify blocks, the datasheet table.
views: engine
	$(ELSTAK) specify
	$(ELSTAK) datasheet

# Copy the rebuilt Liberty over lib/, and the views made from it; rebuilt compares them.
lib: extract char
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory views
	cp build/verilog/*.v cells/
	cp build/doc/figures.rst doc/figures.rst

# DFFR_S1 with the stack_short fault, extracted for the own stack-short test. The copy's
# schematic carries the same short, so that signoff extract matches it and keeps its net names.
SHORT := build/faults/stack_short
stack-short:
	rm -rf $(SHORT)/copy && mkdir -p $(SHORT)/copy
	git ls-files -z | xargs -0 cp --parents -t $(SHORT)/copy
	cd $(SHORT)/copy && patch -s -p1 < tests/faults/stack_short.patch
	sed -i -e 's/^XSI_NC1 SA C M_SI_NC /XSI_NC1 SA C SA /' -e 's/^XSI_NC2 M_SI_NC C SN1 /XSI_NC2 SA C SN1 /' $(SHORT)/copy/cells/DFFR_S1.spice
	test "$$(grep -c '^XSI_NC[12] SA C S' $(SHORT)/copy/cells/DFFR_S1.spice)" = 2
	cd $(SHORT)/copy && time CARGO_TARGET_DIR=../target $(CARGO) build --release --locked -p elstak
	cd $(SHORT)/copy && ../target/release/elstak cell DFFR --stack on --out build && signoff extract signoff/elstak.toml DFFR_S1

# One instance of every row cell in each orientation, with the block's tracks: OpenROAD's pin
# access must find every signal pin, and the placement must route with no violation. The
# bad-input cases and the route report's cases must each fail with their own line.
pin-access: cells
	tclsh block/route_report_test.tcl
	block/pin_access_cases.sh build/lef build/pin_access_cases
	time block/pin_access.sh build/lef build/pin_access $(ROW_CELLS)

# The release 1 block: synthesis, place and route on ElstakSite, its GDS from the library's
# own cells, its timing at tt and ss with the extracted parasitics, and its figures against
# hand calculations at one point each.
BLOCK := build/block
block: cells
	time { block/synth.sh $(BLOCK) && block/flow.sh build/lef build/gds $(BLOCK) \
	  && block/timing.sh $(BLOCK)/6_final.v $(BLOCK)/6_final.spef $(BLOCK) && python3 block/hand_check.py $(BLOCK); }

# The block's signature tests on its RTL and netlist, and the cases of its own checks.
block-tests: cells
	time { block/signature.sh $(BLOCK)/synth.v build/block_tests/signature \
	  && block/synth_cases.sh $(BLOCK)/synth.v build/block_tests/synth \
	  && block/check_placed_cases.sh build/lef build/block_tests/placed \
	  && block/timing_cases.sh build/block_tests/timing \
	  && block/hand_check_cases.sh build/block_tests/hand; }

# A picture of the routed block, drawn by KLayout with the kit's layer colours.
block-picture:
	klayout -b -r block/picture.py -rd gds=$(BLOCK)/6_final.gds \
	  -rd lyp=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd out=$(BLOCK)/bist.png

# Each passing test's printed figures follow its binary's results in the log.
unit:
	time $(CARGO) test --release --locked -- --show-output

# The probes run only the drawn checks, so their verdict is SIGNOFF PARTIAL; a failed check still fails.
probe: cells probes
	time signoff run signoff/probe.toml --only $(PROBE_CHECKS)

signoff: cells
	time signoff run $(CONFIG)

# The critical-charge bench on the flip-flops' schematics at both corners; signoff runs it on the extracted netlists.
qcrit: engine
	for corner in tt ss; do time $(ELSTAK) qcrit --corner $$corner || exit 1; done

# The own tests read the extracted netlists and the committed Liberty, and signoff the block.
test: cells
	$(MAKE) --no-print-directory extract char views block stack-short pin-access block-tests unit probe signoff

clean:
	rm -rf build
