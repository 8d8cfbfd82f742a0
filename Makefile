SPEC := specs/rampgen.toml
CMP_SPEC := specs/comparator.toml
# Always target/: signoff's post steps run target/release/azuslope, so a CARGO_TARGET_DIR set
# elsewhere would leave them a stale binary.
export CARGO_TARGET_DIR := target
AZUSLOPE := target/release/azuslope
# a Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: all bin build views test rules signoff characterise check-tables report datasheet datasheet-comparator paper clean

all: build

bin:
	cargo build --release --locked

build: bin
	$(AZUSLOPE) build $(SPEC)
	$(AZUSLOPE) build $(CMP_SPEC)

# the committed views are generated: signoff's [[rebuilt]] holds them equal to the ones under build/
views: build
	mkdir -p cells benches lef
	cp build/cells/*.spice cells/
	cp build/benches/*.sp benches/
	cp build/lef/*.lef lef/

test:
	cargo test --release --locked

# build/rules/rules.txt feeds the datasheet
rules:
	mkdir -p build/rules
	$(PYTHON_EXE) rules/measure.py --out build/rules/rules.txt $(wildcard build/gds/*.gds)

signoff:
	signoff run signoff/rampgen.toml
	signoff run signoff/comparator.toml

characterise: bin
	$(AZUSLOPE) characterise

check-tables: bin
	$(AZUSLOPE) characterise --check

# needs a signoff run of the committed views (make views; make signoff)
report: bin
	$(AZUSLOPE) report $(SPEC)

# needs a signoff run of the committed views (make views; make signoff)
paper: bin
	$(AZUSLOPE) paper --time

datasheet: bin
	$(AZUSLOPE) datasheet signoff/rampgen.toml

# needs a signoff run of the committed views (signoff run signoff/comparator.toml)
datasheet-comparator: bin
	$(AZUSLOPE) datasheet signoff/comparator.toml --out docs/comparator.md --signoff build/signoff/comparator --spec $(CMP_SPEC)

clean:
	rm -rf build
	cargo clean
