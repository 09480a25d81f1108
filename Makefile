PDK_ROOT ?= /opt/pdk
SHELL = /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SKY130 = build/sky130
OSDI = build/osdi/isfet_electrode.osdi

SEED_KITS = sky130 sg13g2

.PHONY: all sky130 netlist layout guard-ring osdi seed seed-netlist seed-compare test signoff clean

all: sky130

sky130: osdi netlist layout guard-ring

osdi: $(OSDI)
netlist: $(SKY130)/ph_ring.spice
layout: $(SKY130)/ph_ring.gds

$(OSDI): veriloga/isfet_electrode.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(SKY130)/ph_ring.spice $(SKY130)/devices.tcl &: design/sky130/sizes.toml templates/ph_ring_sky130.spice.j2 kabringsizer/netlist.py kabringsizer/spice.py
	$(PYTHON) -m kabringsizer.netlist design/sky130/sizes.toml $(SKY130)

$(SKY130)/ph_ring.gds: layout/sky130/ph_ring.tcl $(SKY130)/devices.tcl
	cd $(SKY130) && $(MAGIC) $(CURDIR)/layout/sky130/ph_ring.tcl > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@test -s $@

guard-ring: layout
	$(KLAYOUT_PYTHON) scripts/check_guard_ring.py $(SKY130)/ph_ring.gds

# The seed is made again in build/seed and must equal the committed one but for its run line.
seed:
	status=0; for kit in $(SEED_KITS); do \
	    $(PYTHON) -m kabringsizer $$kit seed --output build/seed/$$kit || { status=1; continue; }; \
	    for file in seed.toml seed_report.md; do \
	        diff <(grep -v ', run [0-9]' design/$$kit/$$file) <(grep -v ', run [0-9]' build/seed/$$kit/$$file) \
	            || { echo "design/$$kit/$$file differs from the seed made again"; status=1; }; \
	    done; \
	done; exit $$status

seed-netlist: build/sky130_seed/ph_ring.spice

build/sky130_seed/ph_ring.spice: design/sky130/seed.toml templates/ph_ring_sky130.spice.j2 kabringsizer/netlist.py
	$(PYTHON) -m kabringsizer.netlist design/sky130/seed.toml build/sky130_seed

# Schematic runs of the seed and of the hand-sized block, outside CI (doc/sizing.md)
seed-compare: osdi netlist seed-netlist
	mkdir -p build/seed/compare
	for design in sky130 sky130_seed; do for bench in ph_sweep supply; do \
	    signoff sim signoff/ph_ring_sky130.toml $$bench --schematic -D design=$$design > build/seed/compare/$$design.$$bench.log \
	        && cp build/signoff/ph_ring_sky130.sim.$$bench/spec/values.csv build/seed/compare/$$design.$$bench.csv \
	        || exit 1; \
	done; done

# The guard-ring check and the seed run beside the tests and the sign-off, so that a failure hides none.
test: osdi netlist layout
	status=0; $(MAKE) --no-print-directory guard-ring || status=$$?; \
	$(MAKE) --no-print-directory seed || status=$$?; \
	$(PYTHON) -m pytest -q || status=$$?; \
	signoff run signoff/ph_ring_sky130.toml || status=$$?; \
	exit $$status

signoff: sky130
	signoff run signoff/ph_ring_sky130.toml

clean:
	rm -rf build spec
