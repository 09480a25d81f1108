PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SKY130 = build/sky130
OSDI = build/osdi/isfet_electrode.osdi

.PHONY: all sky130 netlist layout guard-ring osdi test signoff clean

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

# The guard-ring check runs beside the tests and the sign-off, so that its failure hides neither.
test: osdi netlist layout
	status=0; $(MAKE) --no-print-directory guard-ring || status=$$?; \
	$(PYTHON) -m pytest -q || status=$$?; \
	signoff run signoff/ph_ring_sky130.toml || status=$$?; \
	exit $$status

signoff: sky130
	signoff run signoff/ph_ring_sky130.toml

clean:
	rm -rf build spec
