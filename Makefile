CONFIG := signoff/alcbiastree.toml
VVP := build/alc_selftest.vvp

.PHONY: all top test clean

all: $(VVP)

$(VVP): rtl/alc_selftest.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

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
