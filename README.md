# kabringsizer

kabringsizer sizes, draws and signs off `ph_ring`, a pH-to-frequency converter for an on-body pH patch. A membrane on the `sense` pad couples the electrolyte potential through a MiM divider onto a floating gate `fg`. Five sense transistors on `fg`, one in the foot of each stage, starve the pull-downs of a ring oscillator, so the ring's frequency falls exponentially with pH and `out` carries a full-swing square wave whose frequency encodes pH. The ring runs on a local rail `vloc` from an NMOS follower, and a beta-multiplier bias feeds the follower's gate stack, the bleed and the reset replica. While `reset` is high, `fg` is tied to the replica's gate voltage `vrst`, which sets the sense current and clears trapped charge.

The block is built on SKY130 at 1.8 V. The SG13G2 version at 1.2 V is not drawn yet. The design note is [doc/ph_ring.md](doc/ph_ring.md), the design review table is [doc/design_review.rst](doc/design_review.rst), and the run time of the sign-off is in [doc/performance.md](doc/performance.md).

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | substrate and ground |
| sense | analog in | outer plate of the sensor capacitor |
| reset | digital in | high ties `fg` to `vrst`, low lets it float |
| out | digital out | square wave at f(pH), full `vdd` swing |

## Tools

The project needs the machine's `signoff` command, which judges the block: DRC, LVS, extraction, and the benches at every corner on the extracted netlist. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

It also needs ngspice, OpenVAF, Magic and netgen with the sky130A PDK under `$PDK_ROOT`, and Python 3.11.

## Use

The main job builds the SKY130 block from `design/sky130/sizes.toml` (netlist, electrode model and layout) and runs sign-off on it:

    python3.11 -m pip install -e . && kabringsizer sky130 all

The tests build everything from source, run the unit tests and then the whole sign-off, and fail when either fails:

    python3.11 -m pip install -e ".[test]" && make test

## Layout of the repository

| Path | Holds |
|---|---|
| kabringsizer/ | the tool: netlist rendering, the benches' measurements, command line |
| veriloga/ | the electrode model |
| templates/ | the schematic netlist template |
| design/sky130/ | sizes.toml |
| layout/sky130/ | the Magic layout script |
| benches/ | sign-off benches and their post scripts |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design note, design review and run time |
| tests/ | unit tests, own inputs, fixtures and fault patches |
