CONFIG := signoff/alcbiastree.toml
VVP := build/alc_selftest.vvp

.PHONY: all layout top test clean

all: $(VVP) layout

$(VVP): rtl/alc_selftest.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Layouts, each drawn by its own Magic script. The GDS is written only by a
# script that ran to its end, so a failed one leaves no stale target.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# Main job: the whole circuit with the sequencer at the typical corner
top: $(VVP)
	signoff sim $(CONFIG) top --corner tt

# Sign-off of every configuration, as CI runs it
test: $(VVP)
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
