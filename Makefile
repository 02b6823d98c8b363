SIGNOFF ?= signoff
CONFIG := signoff/drifold.toml
TYPICAL := conv_gain power s11 nf p1db stability startup

.PHONY: build sim test check

build: build/trimdec.spice

build/trimdec.spice: rtl/trimdec.sv scripts/trimdec_spice.tcl
	TMPDIR=/tmp yosys -q -c scripts/trimdec_spice.tcl

# Whole circuit at tt, every bench but the trim search
sim: build
	@for bench in $(TYPICAL); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

test: build
	tclsh tests/all.tcl

check: build test
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status
