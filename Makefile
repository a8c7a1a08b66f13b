# ishlobe
# The 6T configuration comes first: its spec check decides when the rest start
SIGNOFF_CONFIGS := signoff/sram6t.toml signoff/sram8t.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY := build/layout/sram6t_array.mag
CROSSINGS := tclsh tools/crossings.tcl
CROSSING_BENCHES := write snm drv
# the retention row is a worst of mismatch samples, so it takes its 40 there too
CROSSING_SAMPLES_drv := 40

.PHONY: all setup size layout signoff test check crossings clean

all: check

setup:
	@bash tools/setup.sh

size: setup
	tclsh bin/ishlobe size
	tclsh bin/ishlobe size --block sram8t

layout: setup $(ARRAY)

$(ARRAY): layout/array.tcl layout/sram6t_cell.mag tcl/ishlobe/tile.tcl tcl/ishlobe/blocks/sram6t.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl sram6t 8 8 sram6t_array </dev/null
	@test -f $@ || { echo "layout: array.tcl wrote no $@" >&2; exit 1; }

signoff: setup layout
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

test: setup layout
	tclsh tests/run.tcl

# The tests and the 8T sign-off start once the 6T sign-off's spec check is
# done, beside its faults check, and the tests read its pattern run at ss_hot.
check: layout
	@bash tools/check.sh $(SIGNOFF_CONFIGS)

# Run outside CI before the corners count as closed. Every bench runs even
# when one misses, and the target fails if any did.
crossings: setup
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		case $$bench in drv) samples=$(CROSSING_SAMPLES_drv) ;; *) samples=0 ;; esac; \
		$(CROSSINGS) $$bench --samples $$samples || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
