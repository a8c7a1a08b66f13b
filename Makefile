# ishlobe
SIGNOFF_CONFIG := signoff/sram6t.toml

.PHONY: all setup signoff test check crossings clean

all: check

setup:
	@bash tools/setup.sh

signoff: setup
	signoff run $(SIGNOFF_CONFIG)

test: setup
	tclsh tests/run.tcl

check: test signoff

# run outside CI before the corners count as closed
crossings: setup
	tclsh tools/crossings.tcl write

clean:
	rm -rf build
