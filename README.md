# ivshift

ivshift characterises IHP SG13G2 standard cells with ngspice, fresh and after NBTI ageing, over supply and temperature, and writes NLDM Liberty that OpenSTA and Yosys read. Ageing enters the kit's transistor netlist as a DC source in series with every PMOS gate, so a fresh corner carries sources of 0 V and an aged corner carries the ΔVth of each device. Every number in a written library comes from the project's own ngspice runs on the kit's models. The kit's shipped libraries give the header facts and the starting index grid, and are compared with, but no table is copied from them.

This revision characterises sg13g2_inv_1 and sg13g2_nand2_2 at tt 1.20 V 25 C, fresh. The parts that are not built yet stand on `signoff/pending`, one row each with its reason.

## Set-up

You need Python 3.11 and the tools of the machine: ngspice with libngspice, OpenSTA (`sta`), Yosys, the IHP SG13G2 kit in `$PDK_ROOT` and the `signoff` command. Install the Python packages with `python3 -m pip install .`, which pins numpy, scipy, lmfit, liberty-parser and pytest.

| command | what it does |
|---|---|
| `make lib` | characterises the default corner set (tt_1p20V_25C_fresh, both cells) and writes `build/lib/ivshift_tt_1p20V_25C_fresh.lib` |
| `make test` | runs the pytest tests, characterises the CI sample afresh, then runs `signoff run signoff/ivshift.toml` whole |

`make lib JOBS=2` sets the worker count, which defaults to the number of cores. `make report` writes `doc/results.md` from the last run.

## Sign-off

The project needs the machine's `signoff` command, which simulates the written libraries again and judges them against ngspice and the kit's own tables. Its last line decides, and only SIGNOFF PASS is signed off. The specification's limits are in `signoff/ivshift.limits.toml`, a locked copy that every configuration includes and nobody edits. `signoff/ivshift.toml` lists the CI sample.

## Layout

| path | holds |
|---|---|
| `ivshift/` | the package: kit check, ngspice engine, characterisation, Liberty writer, results page |
| `decks/` | SPICE deck templates for arcs, input capacitance and leakage |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `lib/` | the committed Liberty sample, compared with the rebuilt one by signoff |
| `tests/` | pytest tests, with `tests/cases/` for inputs the project writes |
| `doc/` | the design-review table and the results page |

## How a corner is characterised

Each worker process loads libngspice once, in its own run folder under `build/run/` beside a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` and one ngspice thread. It loads a cell's deck when its next job moves to that cell, since `alterparam` works only on the circuit loaded last, and steps slew and load with `alterparam`. Because `reset` returns the temperature and every `alter` to the netlist's values, the engine sets both again after each reset, and reads back one PMOS vth and one gate-offset voltage before every run.

An arc run drives one input with a straight ramp lasting index/0.6, so that the index is the 20 to 80% time, first rising and then falling, while the other inputs hold a sensitising state. It measures the 50% delay, the 20 to 80% output transition and the supply charge of each edge. Internal energy is the supply energy less leakage and, for a rising output, the load's CV². Input capacitance is the charge drawn from the input source over one swing, and leakage is the power delivered by every source in each input state.

Each run has a fixed step count for the corner. It is the smallest count that matches 1 ps runs within 0.5% or 0.2 ps at the fastest grid point and at the largest slew into the smallest load. The grid starts from the shipped 7x7 indices, and a midpoint is added wherever direct simulation there misses bilinear interpolation by more than 3% or 1.2 ps. A failed measure or a run that does not settle stops the corner with an error that names the corner, cell, arc and point.

Arcs follow the function read from the kit's Verilog. Every pin gets a default arc that holds, entry by entry, the slowest of its sensitising side states, and a `when` arc for each condition that the kit's Verilog lists for that pin.
