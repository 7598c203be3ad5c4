CELLS := level_shifter nonoverlap hs_driver power_stage uvlo
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
JOBS ?= $(shell nproc)
SPICE_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: netlists layout typ trim test signoff block clean

netlists: $(NETLISTS)

layout: build/layout/power_stage.mag

build/layout/power_stage.mag: layout/power_stage.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/power_stage.tcl > magic.log 2>&1
	@test -f $@ || { echo "no layout, see build/layout/magic.log"; exit 1; }

# whole circuit at tt: efficiency, driver loss, function and rail, runs side by side;
# a missed row is reported, only a run that could not simulate fails the target
typ: netlists layout
	@mkdir -p build
	@signoff sim signoff/ostler_gate.toml fast low function --corner tt -j $(JOBS) | tee build/typ.log; true
	@missed=$$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' build/typ.log | tr '\n' ' '); \
	  echo "rows missed at tt: $${missed:-none}"; \
	  if grep -q '^row [a-z0-9_]*, not measured' build/typ.log || ! grep -q '^row ' build/typ.log; then \
	    echo "a run could not simulate, see build/typ.log"; exit 1; fi

# production dead-time trim at 27 C: make trim RANGE=fast
trim:
	@case "$(RANGE)" in fast|low) ;; \
	  *) echo "make trim needs RANGE=fast or RANGE=low (got '$(RANGE)'); nothing written"; exit 2;; esac
	@$(MAKE) --no-print-directory netlists
	python3 -m ostler.trim sweep $(RANGE)

# netlists from source, unit tests, then every configuration in signoff/
test: netlists layout
	python3 -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "open items (signoff/pending):"; cat signoff/pending

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# block testbench at tt over the netlists built so far
block:
	@test -n "$(BENCH)" || { echo "BENCH is not set"; exit 1; }
	@mkdir -p build/block/$(BENCH)
	@{ echo '.lib $(SPICE_LIB) tt'; for n in $(wildcard build/netlist/*.spice); do echo ".include $(CURDIR)/$$n"; done; } \
		> build/block/$(BENCH)/header.spice
	cd build/block/$(BENCH) && ngspice -b $(CURDIR)/bench/block/$(BENCH).sp | tee ngspice.log | grep -E '^[a-z_0-9]+ = '

clean:
	rm -rf build
