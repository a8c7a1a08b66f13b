# ishlobe
SIGNOFF_CONFIG := signoff/sram6t.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY := build/layout/sram6t_array.mag
CROSSINGS := tclsh tools/crossings.tcl
CROSSING_BENCHES := write snm

.PHONY: all setup size layout signoff test check crossings clean

all: check

setup:
	@bash tools/setup.sh

size: setup
	tclsh bin/ishlobe size

layout: setup $(ARRAY)

$(ARRAY): layout/array.tcl layout/sram6t_cell.mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl 8 8 sram6t_array </dev/null
	@test -f $@ || { echo "layout: array.tcl wrote no $@" >&2; exit 1; }

signoff: setup layout
	signoff run $(SIGNOFF_CONFIG)

test: setup layout
	tclsh tests/run.tcl

# The tests run after the sign-off and read its pattern run at ss_hot.
check: layout
	@status=0; \
	signoff run $(SIGNOFF_CONFIG) || status=$$?; \
	PATTERN_RUN=build/signoff/sram6t/spec/pattern/ss_hot tclsh tests/run.tcl || status=1; \
	exit $$status

# Run outside CI before the corners count as closed. Both benches run even
# when the first misses, and the target fails if either did.
crossings: setup
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		$(CROSSINGS) $$bench || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
