# kabringsizer

kabringsizer sizes, draws and signs off `ph_ring`, a pH-to-frequency converter for an on-body pH patch. A membrane on the `sense` pad couples the electrolyte potential through a MiM divider onto a floating gate `fg`. Sense transistors on `fg`, one in the foot of each stage, starve the pull-downs of a ring oscillator, so the ring's frequency falls exponentially with pH and `out` carries a full-swing square wave whose frequency encodes pH. The ring runs on a local rail `vloc` from an NMOS follower, and a beta-multiplier bias feeds the follower's gate stack, the bleed and the reset replica. While `reset` is high, `fg` is tied to the replica's gate voltage `vrst`, which sets the sense current and clears trapped charge, and the ring stands still so that `fg` is quiet when `reset` falls.

The block is built on SKY130 at 1.8 V, with five stages. The SG13G2 version at 1.2 V, with three stages, is drawn as a schematic and signed off on the schematic, and its layout is still to come. The sizing tool's first step characterises the devices of both kits at every corner of the specification, its second step seeds the block's sizes from those figures, and its third refines them by a search over batch ngspice runs. The design notes are [doc/ph_ring.md](doc/ph_ring.md) and [doc/ph_ring_sg13g2.md](doc/ph_ring_sg13g2.md), the device characterisation is in [doc/characterisation.md](doc/characterisation.md), the seed is in [doc/sizing.md](doc/sizing.md), the refinement in [doc/refinement.md](doc/refinement.md), the design review table is [doc/design_review.rst](doc/design_review.rst), and run times are in [doc/performance.md](doc/performance.md).

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| vss | ground | substrate and ground |
| sense | analog in | outer plate of the sensor capacitor |
| reset | digital in | high ties `fg` to `vrst` and holds the ring, low lets `fg` float. High for at least t_rst = 50 us, with the electrode at pH 7, after a power-up from a discharged supply and at every later reset |
| out | digital out | square wave at f(pH), full `vdd` swing |

Each reset restarts the bias loop of the SKY130 block, so a later reset needs the whole t_rst too. The specification's rows hold for pH 4 to 10 read after a reset at pH 7. A reset at pH 4 fails, because at ff_hot the SKY130 ring then stops at pH 9 and 10. A return after a brown-out is not covered. At ss_cold and 1.62 V, after the supply fell to 0 V over 10 us and came straight back, the bias was still starting when a 50 us reset ended, and the ring gave no output until the next reset. These cases were run on the extraction of 500e38d (SKY130 design note, Reset time).

## Tools

The project needs the machine's `signoff` command, which judges the block: DRC, LVS, extraction, and the benches at every corner on the extracted netlist. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

It also needs ngspice, OpenVAF, Magic and netgen with the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT`, Python 3.11, and a Python with KLayout's module (`$PYTHON_EXE`, or `KLAYOUT_PYTHON=...` for make) for the guard-ring check, which every build runs on the layout.

## Use

The main job builds the SKY130 block from `design/sky130/sizes.toml` (netlist, electrode model and layout) and runs sign-off on it:

    python3.11 -m pip install -e . && kabringsizer sky130 all

The first step of the sizing tool extracts VT0, I_S, n and gm/ID against inversion level for every device type at every corner, and writes `characterisation/KIT/devices.json` and its plots:

    kabringsizer sky130 characterise
    kabringsizer sg13g2 characterise

The second step computes the core of the block from those figures and the specification by written relations, checks the headroom at the slow, cold corner and the low supply, calibrates its frequency estimate by one transient a corner where the kit's template exists, and writes `design/KIT/seed.toml` and `design/KIT/seed_report.md`:

    kabringsizer sky130 seed
    kabringsizer sg13g2 seed
    kabringsizer sg13g2 seed --variant hv_sense

The third step refines the seed's sizes by Optuna's TPE sampler, or pymoo's NSGA-II, over the sign-off's ph_sweep and supply benches (and on SG13G2 the leakage bench) at every corner on the schematic, with the wiring of the last SKY130 extraction placed, and writes a candidate `refined.toml` and its report to `build/refine/KIT` ([doc/refinement.md](doc/refinement.md)):

    kabringsizer sky130 refine --trials 16
    kabringsizer sg13g2 refine --trials 16 --sampler nsga2 --study sqlite:////path/to/shared.db

The variant takes sg13_hv_nmos sense devices, the rival of the specified block, and writes `design/sg13g2_hv_sense/`. `make sg13g2-hv` signs off that rival on the schematic and `make sg13g2-crossings` runs the SG13G2 crossings, both outside CI.

The tests build everything from source, make the seeds again against the committed ones, run a refinement of two trials at tt, run the unit tests and both kits' sign-offs, and fail when any of them fails:

    python3.11 -m pip install -e ".[test]" && make test

## Layout of the repository

| Path | Holds |
|---|---|
| kabringsizer/ | the tool: device characterisation, the seed, the refinement, batch ngspice runs, netlist rendering, the benches' measurements, command line |
| kits/ | models, corners and device types of each kit |
| characterisation/ | device figures and plots of each kit, generated by the characterise step |
| veriloga/ | the electrode model |
| templates/ | the schematic netlist templates of both kits, the characterisation deck and the seed's calibration deck |
| design/KIT/ | sizes.toml, the seed and its report, the entries the seed carries, the refined candidate and, on SKY130, the wiring report; design/sg13g2_hv_sense/ holds the rival |
| layout/sky130/ | the Magic layout script |
| scripts/ | the guard-ring check of the layout, and the wiring report of the extraction and its comparison |
| benches/ | sign-off benches and their post scripts |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design note, characterisation, design review and run times |
| tests/ | unit tests, own inputs, fixtures and fault patches |
