PDK_ROOT ?= /opt/pdk
SHELL = /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SKY130 = build/sky130
SG13G2 = build/sg13g2
SG13G2_HV = build/sg13g2_hv_sense
OSDI = build/osdi/isfet_electrode.osdi

SEED_KITS = sky130 sg13g2

.PHONY: all sky130 sg13g2 netlist sg13g2-netlist sg13g2-hv-netlist layout guard-ring osdi seed seed-netlist seed-compare \
	refine-ci wiring wiring-compare sg13g2-hv sg13g2-crossings test signoff clean

all: sky130

sky130: osdi netlist layout guard-ring

osdi: $(OSDI)
netlist: $(SKY130)/ph_ring.spice
layout: $(SKY130)/ph_ring.gds

sg13g2: osdi sg13g2-netlist
sg13g2-netlist: $(SG13G2)/ph_ring.spice
sg13g2-hv-netlist: $(SG13G2_HV)/ph_ring.spice

$(OSDI): veriloga/isfet_electrode.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(SKY130)/ph_ring.spice $(SKY130)/devices.tcl &: design/sky130/sizes.toml templates/ph_ring_sky130.spice.j2 kits/sky130.toml kabringsizer/netlist.py kabringsizer/kit.py kabringsizer/spice.py
	$(PYTHON) -m kabringsizer.netlist design/sky130/sizes.toml $(SKY130)

$(SG13G2)/ph_ring.spice: design/sg13g2/sizes.toml templates/ph_ring_sg13g2.spice.j2 kits/sg13g2.toml kabringsizer/netlist.py kabringsizer/kit.py kabringsizer/spice.py
	$(PYTHON) -m kabringsizer.netlist design/sg13g2/sizes.toml $(SG13G2)

$(SG13G2_HV)/ph_ring.spice: design/sg13g2_hv_sense/sizes.toml templates/ph_ring_sg13g2.spice.j2 kits/sg13g2.toml kabringsizer/netlist.py kabringsizer/kit.py kabringsizer/spice.py
	$(PYTHON) -m kabringsizer.netlist design/sg13g2_hv_sense/sizes.toml $(SG13G2_HV)

$(SKY130)/ph_ring.gds: layout/sky130/ph_ring.tcl $(SKY130)/devices.tcl
	cd $(SKY130) && $(MAGIC) $(CURDIR)/layout/sky130/ph_ring.tcl > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@test -s $@

guard-ring: layout
	$(KLAYOUT_PYTHON) scripts/check_guard_ring.py $(SKY130)/ph_ring.gds

# The seed is made again in build/seed and must equal the committed one but for its run line.
seed:
	status=0; for seed in $(SEED_KITS) sg13g2:hv_sense; do \
	    kit=$${seed%%:*}; variant=$${seed#$$kit}; variant=$${variant#:}; \
	    folder=$$kit$${variant:+_$$variant}; \
	    $(PYTHON) -m kabringsizer $$kit seed $${variant:+--variant $$variant} --output build/seed/$$folder \
	        || { status=1; continue; }; \
	    for file in seed.toml seed_report.md; do \
	        diff <(grep -v ', run [0-9]' design/$$folder/$$file) <(grep -v ', run [0-9]' build/seed/$$folder/$$file) \
	            || { echo "design/$$folder/$$file differs from the seed made again"; status=1; }; \
	    done; \
	done; exit $$status

seed-netlist: build/sky130_seed/ph_ring.spice

build/sky130_seed/ph_ring.spice: design/sky130/seed.toml templates/ph_ring_sky130.spice.j2 kabringsizer/netlist.py
	$(PYTHON) -m kabringsizer.netlist design/sky130/seed.toml build/sky130_seed

# Two refinement trials at the typical corner, to show the step runs; the candidate stays in build/.
refine-ci: osdi
	$(PYTHON) -m kabringsizer sky130 refine --trials 2 --corner tt --seed 1 --workers 2 --output build/refine/ci

# Trials to the first design that meets every row at every corner, by each sampler from the same seeds,
# outside CI (doc/performance.md, Refinement)
BENCHMARK_KITS = sky130 sg13g2
BENCHMARK_SAMPLERS = tpe nsga2 random
BENCHMARK_SEEDS = 1
BENCHMARK_TRIALS = 12
refine-benchmark-%: osdi
	mkdir -p build/refine/benchmark
	for sampler in $(BENCHMARK_SAMPLERS); do for seed in $(BENCHMARK_SEEDS); do \
	    $(PYTHON) -m kabringsizer $* refine --sampler $$sampler --seed $$seed --trials $(BENCHMARK_TRIALS) \
	        --no-seed-trial --stop-when-met --workers 2 --output build/refine/benchmark/$*-$$sampler-$$seed \
	        > build/refine/benchmark/$*-$$sampler-$$seed.log 2>&1 || exit 1; \
	done; done

refine-benchmark: $(addprefix refine-benchmark-,$(BENCHMARK_KITS))
	$(PYTHON) -m kabringsizer.refine_benchmark summary build/refine/benchmark

# The per-net wiring of the SKY130 extraction that the refinement's trials place, and its comparison
# with the extracted run at the worst corners, both outside CI (doc/sizing.md, Refinement)
wiring: sky130
	signoff extract signoff/ph_ring_sky130.toml ph_ring
	$(PYTHON) scripts/wiring_report.py sky130 build/extracted/ph_ring.spice $(SKY130)/ph_ring.spice design/sky130/wiring.toml

wiring-compare: sky130
	$(PYTHON) scripts/wiring_compare.py sky130

# Schematic runs of the seed and of the hand-sized block, outside CI (doc/sizing.md)
seed-compare: osdi netlist seed-netlist
	mkdir -p build/seed/compare
	for design in sky130 sky130_seed; do for bench in ph_sweep supply; do \
	    signoff sim signoff/ph_ring_sky130.toml $$bench --schematic -D design=$$design > build/seed/compare/$$design.$$bench.log \
	        && cp build/signoff/ph_ring_sky130.sim.$$bench/spec/values.csv build/seed/compare/$$design.$$bench.csv \
	        || exit 1; \
	done; done

# The rival sense device's sign-off on the schematic, outside CI (doc/ph_ring_sg13g2.md)
sg13g2-hv: osdi sg13g2-hv-netlist
	signoff run signoff/ph_ring_sg13g2_hv_sense.toml

# The SG13G2 crossings on the schematic, outside CI (doc/ph_ring_sg13g2.md, Crossings)
CROSSINGS = ss_cold_low ff_hot_low ss_cold_low_rc ff_hot_high_rc
sg13g2-crossings: osdi sg13g2-netlist
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in ph_sweep powerup supply; do \
	    signoff sim signoff/ph_ring_sg13g2_crossings.toml $$bench --schematic --corner $$corner \
	        > build/crossings/$$corner.$$bench.log || exit 1; \
	done; done

# The guard-ring check and the seed run beside the tests and the sign-offs, so that a failure hides none.
# The SG13G2 sign-off runs alongside the rest, which leaves a core idle for part of its time, and its
# report follows the SKY130 one.
test: osdi netlist layout sg13g2-netlist
	status=0; signoff run signoff/ph_ring_sg13g2.toml > build/signoff_sg13g2.log 2>&1 & sg13g2=$$!; \
	$(MAKE) --no-print-directory guard-ring || status=$$?; \
	$(MAKE) --no-print-directory seed || status=$$?; \
	$(MAKE) --no-print-directory refine-ci || status=$$?; \
	$(PYTHON) -m pytest -q || status=$$?; \
	signoff run signoff/ph_ring_sky130.toml || status=$$?; \
	wait $$sg13g2 || status=$$?; \
	cat build/signoff_sg13g2.log; \
	exit $$status

signoff: sky130 sg13g2
	signoff run signoff/ph_ring_sky130.toml
	signoff run signoff/ph_ring_sg13g2.toml

clean:
	rm -rf build spec
