# ivshift

ivshift characterises IHP SG13G2 standard cells with ngspice and writes NLDM Liberty that OpenSTA and Yosys read. It characterises the kit's schematic netlist of each cell (`sg13g2_stdcell.spice`) with the devices at the models' pre-layout setting and no layout parasitics, so the tables describe the cells before layout and not the laid-out cells. Ageing by NBTI enters that netlist as a DC source in series with every PMOS gate, so a fresh corner carries sources of 0 V and an aged corner carries the ΔVth of each device. Every number in a written library comes from the project's own ngspice runs on the kit's models. The kit's shipped libraries give the header facts and the starting index grid, and are compared with, but no table is copied from them.

## Quick start

| command | what it does |
|---|---|
| `python3 -m pip install . && python3 -m ivshift lib` | installs ivshift with its Python packages, then runs the main job |
| `bash .ci/run` | runs the tests as CI does |

The main job needs the tools and kit of section Set-up. It characterises six cells (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_nor3_1, sg13g2_a221oi_1, sg13g2_mux2_1 and sg13g2_xnor2_1) fresh at the three corners that the kit ships tables for (tt 1.20 V 25 C, ss 1.08 V 125 C and ff 1.32 V -40 C) and at tt 1.20 V 25 C after 1 and 10 years at one stated stress condition. It simulates only the table points of the committed plans, which install with the package, and writes one library per corner to `build/lib/ivshift_<corner>.lib` under the current folder. Its last line, `[ivshift] libraries: ...`, names the five files. The main job run from /tmp at 518925a on 8 cores took 7.7 minutes (461 s wall-clock, 3,501 core-seconds).

CI runs `bash .ci/run` with an empty HOME, and the script installs what it uses before it calls `make test`. On 2 cores it takes about 26 minutes (doc/results.md, CI).

The ring oscillators are not built yet. They, and every figure not met, stand on `signoff/pending`, one row each with its reason.

## The release grid

The release set is the architecture's grid: supplies of 1.20, 1.15, 1.10, 1.05, 1.00, 0.90, 0.75, 0.65 and 0.55 V, temperatures of -40, 0, 25, 55, 85 and 125 C, and the ages fresh, 1 year and 10 years, with the kit corners ss 1.08 V 125 C and ff 1.32 V -40 C. That makes 164 corners, since tt 1.20 V 25 C fresh is a kit corner and a grid corner at once. The set installs with the package.

| command | what it does |
|---|---|
| `python3 -m ivshift release`, `make release` | runs the release set under `build/release/`, corner by corner, and writes `build/release/lib/ivshift_<corner>.lib` |
| `python3 -m ivshift release --count N`, `make release COUNT=N` | stops after N corners have run, so that a 2-core machine can finish the set over several runs (cached corners do not count) |
| `python3 -m ivshift release --config FILE` | runs the corners of a signoff configuration, in its order |
| `python3 -m ivshift release --config-out` | writes the release's signoff configurations (`signoff/ivshift-release.toml`, `signoff/ivshift-supplies.toml` and one per supply) and the limits they include (`signoff/ivshift.limits.toml`) into the current folder, and runs nothing |
| `python3 -m ivshift release --submit` | sends the same steps to Slurm through submitit, each supply's corners behind its chain (section Over several machines) |
| `python3 -m ivshift release --chain tt_1p20V`, `--corner NAME` | runs one step alone, as a submitted job does |
| `make supplies` | runs the 18 fresh corners of `signoff/ivshift-supplies.toml` and then `signoff run` on them |
| `make bench` | times the same table points on the engine and as batch ngspice runs (`build/bench/bench.json`) |

The release of the 18 fresh corners of 1.20, 0.90 and 0.55 V on each cell's own grid, `python3 -m ivshift release -j 7 --config signoff/ivshift-supplies.toml` at e531efe, then again at 5d1379e to hold the reference points, gives these costs (doc/results.md, Release grid, from the records under `build/release/`). The run shared the machine's 8 cores with other runs, so its core-seconds lie 11 to 45% above those of c01cf88's runs of the same corners.

| supply | sizing and step probes | refined at -40 C fresh, 125 C fresh and the sizing corner | reused at 0, 25, 55 and 85 C fresh | held reference points | its 18 corners |
|---|---|---|---|---|---|
| 1.20 V | 3,774 | 2,314, 2,547 and 4,391 (125 C, 10 years) | 1,184, 1,191, 1,091 and 1,178 | 581 to 621 at each fresh corner | 34,067 |
| 0.90 V | 3,933 | 2,664, 2,272 and 2,520 (-40 C, 10 years) | 866, 909, 783 and 798 | none | 23,973 |
| 0.55 V | 5,738 | 5,805, 9,069 and 7,533 (-40 C, 10 years) | 2,367, 2,518, 3,258 and 2,868 | none | 69,435 |

Each supply's 18 corners take the reused corners not run, aged ones included, at the mean of the four that ran. With 1.20 V's cost for the four supplies from 1.15 to 1.00 V and 0.55 V's for 0.75 and 0.65 V, the set projects to 403,455 core-seconds, 14.0 h on 8 cores, past the project's release budget of one night, 8 h on 8 cores (`design:budget:release` on `signoff/pending`). Over several machines the wall time is the longest supply chain, 0.55 V's: its chain of 28,145 core-seconds on one 8-core node and then its dearest corner of 3,258, about 1.1 h against the 3 h that the architecture allows (section Over several machines). `signoff run signoff/ivshift-supplies.toml` on the 18 libraries gives SIGNOFF PASS, 6410 of 6410 arcs items, with a kit median of 3.57% at tt 1.20 V 25 C. The engine costs 0.0241 core-seconds per table point of sg13g2_inv_1 at 25 steps, against 0.3580 for one batch ngspice process per edge (`python3 -m ivshift bench` at 5d1379e).

Each supply is a chain. Its first step sizes it at its slowest corner: every sensitising state at the largest slew into the largest load, at -40 and 125 C, fresh and at 10 years. An output that has not settled doubles the window, a transition past the slew index extends it as a corner's own extension does, and the window is then three times the latest settling time, never shorter than 60 ns (at tt 1.20 V 25 C fresh the slowest point settles at 19.7 ns). The step count and truncation tolerance of each cell are probed once, at both extreme temperatures fresh, against a reference whose step cap is 1 ps over 60 ns and grows with the window. The sized slew index ends one step of its last interval past the sizing corner's reach, so that a corner a little slower than the sizing corner stays inside it. Each cell's grid is then refined on its own at three corners: -40 and 125 C fresh, and the sizing corner, 10 years at the extreme temperature whose output transition set the index. Every other corner of the supply, of every age, runs each cell's union of its three refined grids. The sizing and the supply plan, with each cell's grid, are kept in `build/release/plan/ivshift_tt_<supply>.sizing.json` and `.plan.toml`.

A corner's reach is the slew that a chain of its own cells sustains: 1.2 times the largest output transition at any slew inside it, grown until it takes in no further grid slew. A corner runs each cell's slews in ascending order and stops once the reach is covered: every cell's index ends at the first slew of its grid at or past the larger of the reach and the largest output transition of any cell, and `default_max_transition` gives the shortest of those ends. Refinement checks the slew intervals that start below the reach, because past it, at 0.55 V and 125 C, slow ramps into small loads give delays that cross zero and no relative bound can be met. A reused corner runs the midpoint checks of the slew intervals that it keeps past the reach refined on its side of the temperature range (the nearer of -40 and 125 C), and where one misses it is refined on its own and listed. A reused corner whose reach passes the sized index stops with a line that names it and says to size the supply again; a kit or aged corner run on its own plan extends its index instead, as its refinement does. A point whose output has not crossed or settled inside the window runs once more over twice the window at twice the step count, and its record and the release's section name it.

At 0.55 V the sizing put the window at 9.7 us and the slew index at 1400 ns, one step past the 685.9 ns reach of its -40 C, 10-year corner, and the reused corners at 55 and 85 C ran 9,900 and 5,296 past-reach checks, none of which missed. `signoff run signoff/ivshift-run-tt_0p55V.toml` on the five corners that ran gives SIGNOFF PASS: all 1789 arcs items, the 1572 delay and slew items within +4.51%, and every pin capacitance within 0.1% of signoff's whole-swing charge. `signoff run signoff/ivshift-low.toml`, the 25 C fresh corners of 0.90 and 0.55 V, gives SIGNOFF PASS on all 710, the worst delay +2.43%.

A release prints a line per corner with the corners done and left, the core-seconds so far and the hours left at the mean cost of each kind of run. A killed run resumes from its journals: the same command takes every finished job and runs no corner twice (tests/test_release_resume.py). SIGTERM, as a scheduler sends it, stops the workers as Ctrl-C does and exits with status 143.

### Over several machines

A release is a list of steps: each supply's chain, which sizes the supply, refines its three refined corners, decides which cells hold their reference point and writes the supply plan, and then one step per corner. The plan is written once, through a temporary file and a link, as `ROOT/plan/ivshift_<supply>.<hash>.plan.toml`, where the hash covers the sizing and every refined record of the cells run, so a corner reads the plan of exactly the inputs it was made from and never one that changes under it. Every corner of the supply, of every age, reads that plan, and says which in its log.

`make release` runs the steps in turn on one machine. Before each step it prints the command that runs that step alone (`python3 -m ivshift release --chain tt_1p20V ...` or `--corner NAME ...`, with the release's `--root`, `--stress-vdd`, `--stress-temp`, `--name`, `--plan`, `--cell` and `--pending`), and that command is exactly the one a submitted job runs. `python3 -m ivshift release --submit` sends the steps to the site's Slurm through submitit, each corner of the grid behind its supply's chain by an `afterok` dependency with `kill-on-invalid-dep=yes`, so a chain that fails ends its corners at once. Without `sbatch` and `squeue` it refuses in one line that names `make release`. Each job asks for `--cores` cores (8 by default), 2 GB a worker and one worker more, and twice the time that the dearest measured job of its kind took on those cores: 28,145 core-seconds for a chain (0.55 V) and 3,258 for a corner (0.55 V, 55 C), from the release at e531efe (doc/results.md, Release grid), so a chain asks for 118 minutes on 8 cores. Inside a job the worker count comes from `SLURM_CPUS_PER_TASK`, and everywhere else from the process's CPU affinity, never from the node's core count.

A step holds a lock file, `ROOT/locks/<step>.lock`, created exclusively and holding its host, process and Slurm job, and leaves a record in `ROOT/done/<step>.json` when it finishes. A second `--submit` sends only the steps that are neither done (with the same arguments and characterisation sources) nor held by a job that squeue still shows, or by a live process. A lock whose job has left the queue unfinished, or whose process on this host has ended, is reported and cleared, so after a failed chain the second submission sends the chain again and its corners behind the new job. Every submission is appended to `ROOT/submit/submissions.jsonl` with its command, job id, dependency and request, and each job's output lies under `ROOT/submit/jobs/`. A job that the scheduler ends resumes from its journals when it is sent again, and each job's workers run in `ROOT/run/<step>/`.

CI starts a one-node Slurm with two CPUs (`tests/slurm.sh`, from Debian's slurm-wlm and munge) and sends a release of sg13g2_inv_1 at the 25 C corners of 1.20 V, fresh and at 1 year, with their chain: a chain that fails takes its corners with it, a second submission sends all three again, a third sends nothing, and the commands that `make release` prints equal those of the jobs (tests/test_submit_slurm.py).

## Set-up

You need Python 3.11 and the tools of the machine: ngspice with libngspice, OpenSTA (`sta`), Yosys, the IHP SG13G2 kit and the `signoff` command. The kit is read from `$PDK_ROOT/ihp-sg13g2`. With PDK_ROOT unset, a run reads `/opt/pdk/ihp-sg13g2` and says so once. `python3 -m pip install .` pins numpy, scipy, lmfit, liberty-parser and pytest, and installs the deck templates, the Tcl scripts and the committed plans with the package, so `lib`, `release` and `paths --design` run from any folder (tests/test_install.py). In a checkout the plans are read from `lib/`. `paths` without `--design` and the `make` targets need a checkout, because the default designs are in `tests/cases/`.

| command | what it does |
|---|---|
| `make lib` | refines the three kit corners from the shipped grid (`python3 -m ivshift lib --refine`) and writes `build/lib/ivshift_<corner>.lib` and the grid and step counts of each in `build/plan/` |
| `python3 -m ivshift lib --refine --corner tt_1p20V_25C_10y` | refines an aged corner the same way, with the gate shifts of its age at the stress condition |
| `make samples` | copies the five corners' plans from `build/plan/` into `lib/`, characterises them again at those plans and copies the libraries into `lib/`, where both are committed |
| `make sample` | characterises the kit corners afresh at the committed plans in `lib/`, simulating table points only |
| `make aged` | characterises the two aged corners, all six cells, at their committed plans, runs `signoff run signoff/ivshift-aged.toml` and times their paths as `make paths` does |
| `make aged-ci` | characterises the two aged corners for three cells (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_nor3_1) under `build/aged-ci/` |
| `make paths` | maps three small designs onto each kit corner's library in `build/lib/`, times their longest paths with OpenSTA, on the library and on a copy for each other pin capacitance definition, and compares them with ngspice runs of the same paths |
| `make low` | runs the 25 C fresh corners of 0.90 and 0.55 V through the release (`signoff/ivshift-low.toml`, each supply's sizing and refined corners first), signs them off and times their paths; `python3 -m ivshift report --paths` then writes the paths section of `doc/results.md` and the pin capacitance section of `doc/user-guide.md` |
| `python3 -m ivshift paths --design FILE --top NAME` | does the same for a design of your own |
| `make stress` | simulates the operating point of every input state of the six cells over the nine supplies and six temperatures of the grid, and writes the stress table `build/stress/tt.json` |
| `make rd` | gives every PMOS its ΔVth after 1 and 10 years from the stress table, with the RD model's own figures, in `build/rd/rd.json` |
| `make polarity` | checks that `sg13g2_inv_1` at 10 years is slower to rise than fresh by the stated margin, at two points |
| `make k1` | runs every sensitising state of tt 1.20 V 25 C 10 years at the reference point with K1 at both ends of its plausible range |
| `make test` | runs the pytest tests, then `make sample`, `make aged-ci`, `make polarity` and `make paths`, then `signoff run` whole on `signoff/ivshift.toml` and `signoff/ivshift-aged-ci.toml`, and after each item prints its wall-clock seconds and its CPU seconds, children included |
| `make report` | writes `doc/results.md` from the last runs, and the options of `python3 -m ivshift report` rewrite one section each |

Every command's `--help` says what it writes and where. A command writes under `--root DIR`, which is `build/` unless its help gives another default (`build/release/` for `release` and `inversion`, `build/bench/` for `bench`). `-j N`, or `JOBS=N` for `make`, sets the worker count, which defaults to the number of cores. `python3 -m ivshift lib --corner C --cell X` runs one corner or cell. The corner's library then holds that cell and every other cell whose earlier record in the same folder still matches its inputs, each on its own grid, and the run names the cells it kept and those it left out, with the reason. A run prints a progress line at every tenth of each phase. A killed or interrupted run keeps every finished job in a journal under `ROOT/char/`, and the same command resumes it. Ctrl-C stops the workers and exits with one line and status 130. A bad cell, corner or kit name stops with one line on stderr and exit status 2 before any progress line. A missing or garbled plan, configuration or pending list also exits with status 2, and a plan that lacks keys names them. A failed simulation exits with status 1 (tests/test_cli.py).

### Corner names

A corner is one process, supply, temperature and age, named as the shipped libraries are: `PROCESS_VpVVV_TC_AGE`, such as `tt_1p20V_25C_fresh` or `tt_0p55V_m40C_10y`. The process is `tt`, `ss` or `ff` (the `mos_tt`, `mos_ss` and `mos_ff` sections of the kit's `cornerMOSlv.lib`), the supply has two decimals, a temperature below zero starts with `m`, and the age is `fresh`, `1y` or `10y`. The supported range is 0.55 to 1.65 V and -40 to 125 C, from the lowest supply of the project's grid to the kit's fast 1.65 V, -40 C library, over the temperatures that the kit's libraries span. A name outside the range stops with one line that gives it.

### Quick tests

While you work, the tests that simulate nothing but a few OpenSTA and Yosys runs are quick. This list ran 287 tests in 19 seconds wall-clock on 2 cores at b1abf50 (with the 0.55 V release running on the others):

```sh
python3 -m pytest -q tests/test_grid.py tests/test_liberty.py tests/test_path_logic.py tests/test_arcs.py \
    tests/test_kit.py tests/test_report.py tests/test_report_cost.py tests/test_energy_report.py \
    tests/test_plan.py tests/test_windows.py tests/test_mapping.py tests/test_release.py tests/test_cli.py \
    tests/test_layers.py
```

The whole pytest suite, 449 tests, took 420 s on 2 cores in CI (doc/results.md, CI), most of it the settled-energy decks, the sg13g2_a221oi_1 second simulation, the path decks and the installed package's runs. `bash .ci/run` took 25.6 minutes there in all, against 60 minutes allowed and 45 planned. Batch ngspice in the tests runs one thread, as the workers do: with ngspice's second thread, the signoff fault `capacitance_whole_swing` spent 536 s in one test's set-up while another fault ran beside it, and signoff took 697 s where it now takes 135.

## Using a library

A written library is an ordinary NLDM Liberty file. OpenSTA reads it as it is:

```tcl
read_liberty lib/ivshift_tt_1p20V_25C_fresh.lib
read_verilog adder4_mapped.v
link_design adder4
set_input_transition 0.174 [all_inputs]
set_load 0.039 [all_outputs]
report_checks -unconstrained -path_delay max
```

Yosys maps a design onto it with `tcl/map.tcl`, which takes the design, top module, library and output netlist from the environment:

```sh
DESIGN=tests/cases/adder4.v TOP=adder4 LIBERTY=lib/ivshift_tt_1p20V_25C_fresh.lib NETLIST=adder4_mapped.v \
    yosys -q -c tcl/map.tcl
yosys -p "read_liberty -lib lib/ivshift_tt_1p20V_25C_fresh.lib; read_verilog adder4_mapped.v; \
    hierarchy -top adder4; stat -liberty lib/ivshift_tt_1p20V_25C_fresh.lib"
```

The libraries hold only the six cells, with no tie, buffer or sequential cell, so a design must map onto those six. Yosys' own `abc -liberty` script ends in ABC's `&nf` mapper, which crashes on a library with no buffer cell, so `tcl/map.tcl` runs ABC's classic `map`.

### What is not characterised yet

`signoff/pending` lists everything that is not met or not built, and CI prints it. Each row is a key and its reason:

| key | meaning |
|---|---|
| `design:...` | a part of the design that is not built yet, such as the supply and temperature grid or the ring oscillators |
| `test:...` | a case of the project's own tests that misses its bound; the test stays in and passes only while its row is listed |
| `energy:CORNER:CELL/STATE/TABLE/SLEW/LOAD` | a point of an internal energy table past the project's 5% against a settled run |

A row whose key starts with `tool:` would name a fault of the `signoff` command itself, and none stands today. A cell, arc or corner whose model misses signoff's bound is left out of the written library by a row of its own, with its measured error: signoff's `NAME:liberty:CELL/CORNER/present` for a cell, `NAME:liberty:CORNER/present` for a corner, and the project's `arc:CORNER:CELL/PIN/WHEN/TABLE` for one arc's timing group (WHEN `-` for the default arc). `lib` and `release` read those rows before any run (`--pending`, by default `signoff/pending` of the current folder), write the listed parts into a companion library under `ROOT/companion/` that is never released, run `signoff run --only arcs` on it from the current folder, write each row's figure again, and fail on a row whose part now passes (ivshift/leaveout.py, tests/test_leaveout.py). The companion's configuration names its library and netlists relative to the current folder, wherever the list lies, and includes `signoff/ivshift.limits.toml`, which the build writes there from the package when it is missing. No accuracy check (signoff's arcs and reference checks, or the timed paths) may stand on the list, and CI fails if one does.

## Sign-off

The project needs the machine's `signoff` command, which simulates the written libraries again and judges them against ngspice and the kit's own tables. Its last line decides, and only SIGNOFF PASS is signed off. The specification's limits are in `signoff/ivshift.limits.toml`, a locked copy that every configuration includes and nobody edits. It installs with the package, and `release --config-out` and a build that leaves parts out write it beside the configurations in a folder that lacks it, byte for byte, and stop with an error where a copy there differs. `signoff/ivshift.toml` lists the CI sample of fresh corners, all six cells at the three kit corners. signoff judges every cell of a configuration at each of its corners, so the aged corners take their own: `signoff/ivshift-aged-ci.toml` holds the three cells that CI's budget allows at both aged corners, and `signoff/ivshift-aged.toml` holds all six, with the committed aged samples, for `make aged`. `signoff/ivshift-low.toml` holds the 25 C fresh corners of 0.90 and 0.55 V of `make low`. The libraries describe the kit's schematic netlists, not cells extracted from the layout, so signoff holds the median error of their delays and slews against the kit's tables to the specification's bound for plain netlists, 25%, as doc/results.md gives it for each kit corner. signoff compares pin capacitance too, as the charge over the whole swing, which is the definition the libraries carry (section Pin capacitance), so no configuration declares capacitance as differing. `signoff/pending` lists every unmet figure and every part not built yet.

## Layout

| path | holds |
|---|---|
| `ivshift/` | the package: kit check, ngspice engine, Liberty writer, ageing, timed paths, results page |
| `ivshift/runs.py` | the run machinery: worker pool, run folders, journals, atomic writes, each record's commit and source hash |
| `ivshift/decks.py` | fills the templates of `decks/` for a cell and corner |
| `ivshift/char/` | characterises one corner, and imports neither the release nor the ageing |
| `ivshift/release.py` | the release set, supply by supply, above `char/` |
| `ivshift/study/` | the method study: waveforms, full integration, the shortcuts and their fits, scoring, and its section of doc/results.md |
| `decks/` | SPICE deck templates for one arc edge, input capacitance, the FO4 transition, leakage and a whole path |
| `tcl/` | the Yosys mapping script and the OpenSTA path script |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `lib/` | the committed Liberty samples and their plans, compared with the rebuilt ones by signoff |
| `tests/` | pytest tests, with `tests/cases/` for inputs the project writes, including the three designs |
| `doc/` | the design-review table and the results page |

tests/test_layers.py reads the package's import graph and fails on an import from a layer above.

## How a corner is characterised

Each worker process loads libngspice once, in its own run folder under `build/run/` beside a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` and one ngspice thread. It loads one arc circuit per cell, process and supply (`decks/arc.sp`), with that supply's thresholds and window end written into the deck text and every gate-offset source at 0 V, and keeps it for every point, temperature and age of that supply. A point is set with `alter` on instance values: the load capacitor, the switching source's ramp, and each input's gain and level. There is no `reset`, so the engine alters only values that differ from those the circuit holds. When the temperature or the age changes, it sets the temperature and alters every gate-offset source to the corner's shift, zeros included, and reads all of them back, with one PMOS vth, from the next operating point; it reads them back at the start of every row of loads as well, and a mismatch stops the corner. tests/test_spice.py holds each of the six cells to a freshly loaded circuit after every such move. The capacitance and leakage decks are loaded per corner and set with `alterparam` and `reset`.

An arc point is two runs, the first raising one input and the second lowering it, each with a straight ramp lasting index/0.6 (so that the index is the 20 to 80% time) from the operating point of the state before the edge, while the other inputs hold a sensitising state. Starting every edge from an operating point matters for sg13g2_mux2_1, sg13g2_xnor2_1 and sg13g2_a221oi_1, whose stack and internal nodes otherwise carry the previous edge's charge into the next one. tests/test_settled.py runs every state of sg13g2_mux2_1 and sg13g2_xnor2_1 as the second edge of a toggle 20 us after the first, and even then an xnor2_1 stack node has not reached its leakage level (the `test:settled` rows of `signoff/pending`). Each run lasts 60 ns from the start of the ramp at the kit corners (a release supply sizes its own window) and measures the 50% delay, the 20 to 80% output transition and the supply charge. An output that is not within 2% of its rail by then stops the corner. The window is that long for the internal energy. After the output has settled, stack nodes of sg13g2_nor3_1 and sg13g2_a221oi_1 keep drawing charge through devices in weak inversion, with a current that falls about as the inverse of time. In the planned tt run at commit 95ec3be, whose windows ended soon after the output settled, a falling output's internal energy at the fastest slew was up to 54% lower than over 60 ns (sg13g2_a221oi_1 B1) and on sg13g2_nor3_1 B changed sign. Charge that still flows after 60 ns is not counted. Internal energy is the supply energy less leakage and, for a rising output, the energy the load received: the supply voltage times the load's charge, integrated through a 0 V source in series with the load over the same time points as the supply's charge. At large loads the load's share is over a hundred times the internal energy (at 0.3 pF and 1.20 V it is 0.432 pJ, while sg13g2_inv_1's `fall_power` at 4.5 ns into 0.3 pF is 0.0035 pJ in lib/ivshift_tt_1p20V_25C_fresh.lib), so the ideal CV² would pass any shortfall of an output just short of the rail, or any error of the integration rule on the load's charge, whole into the difference. The leakage current is that of the state the edge ends in, read at the start of the other edge's run.

`make settled` runs the arc deck again with a 1 ps step at the four corners and the centre of every power table, and doc/results.md gives each cell's worst internal energy error against it. tests/test_energy_settled.py compares sg13g2_inv_1 and sg13g2_nand2_2 (input B) at the same five points of the tt grid, and at 0.0186 ns into 0.18 pF, with plain batch decks (tests/cases/energy_settled_*.sp) that give each edge its own copy of the cell and supply, within 5%, the project's bound for internal energy. Leakage is the power delivered by every source in each input state.

The arc and capacitance decks set `reltol=1e-5` and `chgtol=1e-18`. With ngspice's default charge tolerance of 1e-14 C, which exceeds a 1 fF node's whole swing, the step on a sharp output edge is set by the step cap alone, so a run needs a far shorter step cap and many more steps than truncation control would take. The arc deck integrates the supply current and the load current onto two 1 pF capacitors, each fed by a behavioural source that is zero until the ramp starts, so truncation control holds the charge as it holds the node voltages, and internal energy is read from them. Each cell then has a fixed step count per supply, the largest time step being the window over that count; the output edge itself is resolved by truncation control. It is the smallest count that matches 1 ps runs over the whole window at the fastest grid point, at the largest slew into the smallest load and at the largest slew into the largest load, for every sensitising state of the cell, at -40 and at 125 C: within 0.5% or 0.2 ps for delay and slew at both temperatures, and within 1% or 0.1 aJ for internal energy at 125 C, where leakage and the stack-node tails are largest.

The probes look for that count at two truncation tolerances, ngspice's own `trtol=7` and `trtol=1`, against one reference run at `trtol=1`. Where an output edge is short against the window, as at a slow ramp into a small load, `trtol=7` leaves only a few time points on the edge unless the step cap is cut for the whole window: at tt 0.55 V and -40 C, sg13g2_mux2_1 (S, A0=0, A1=1) at 690 ns into 1 fF over a 9.7 us window has a 10.4 ns output rise that 3200 steps still measure 0.99% long, while `trtol=1` at 25 steps measures it 0.21% long with 229 time points (runs of the engine outside the project's commands, at 38bdbcb's sources with `trtol=1` written into the deck, before the choice was built). A tolerance with a count at every probe is a candidate; where both are, each runs its count once at every probe point and the cell takes the one whose transients accepted fewer time points in all, ngspice's own on a tie. A plan names a cell's tolerance in a `[trtol]` table where it is not 7; the kit corners' committed plans have none.

Delay and slew take the output at its last crossing of each level. A fast input couples into a small load ahead of the edge: at tt 0.55 V -40 C, sg13g2_xnor2_1 B (A=1) lifts its output to 20% of the supply and back before it rises, and with the first crossing the 20 to 80% rise time at 1 fF jumped from 3.07 ns at 52.7 ps to 0.62 ns at 53.4 ps, whichever side of the level the bump peaked, so that refinement at that corner split the interval again in every round (the 0.55 V release run at 4e30d89, stopped by hand in its eighth round at 29x15). `tests/test_measure.py::test_output_bump_does_not_start_the_slew` runs both points. The kit corners' sample libraries are the same to the last digit with either crossing (a planned run of the three corners at 4959618, compared with `lib/`).

Each cell has its own grid, and every table of a cell carries its indices, under a template named after its size (`delay_template_12x11`). The grid starts from the shipped 7x7 indices. Where an output transition exceeds the last slew, or the corner's reach does, a slew of 1.2 times that transition, rounded up to two digits, is added, and every written output transition of any cell must lie inside the slew index of every cell, because any cell can drive any other. A midpoint is added to an interval of a cell's grid wherever direct simulation at the interval's midpoint misses bilinear interpolation by more than 3% of the simulated value and by more than 1.2 ps. At the grid's extreme temperatures (-40 and 125 C) the centre of every cell of the table is checked too, and a miss there adds the midpoint on the axis whose edge midpoints miss more (both where they miss alike). Checks run on the slew intervals that the corner's own cells reach (section The release grid). The committed kit-corner and aged plans hold each cell's own grid, refined by `make lib` and `lib --refine` at 556a157; a plan of the earlier form, with one `slews` and `loads` list for every cell, still reads and gives every cell that grid. A failed measure, or a run whose output does not settle over twice its window, stops the corner with an error that names the corner, cell, arc and point.

Arcs follow the function read from the kit's Verilog. Every pin gets a default arc that holds, entry by entry, the slowest of its sensitising side states, and a `when` arc for each condition that the kit's Verilog lists for that pin.

## Pin capacitance

Every corner's run measures each input's rise and fall capacitance by three definitions and keeps all three in its records (ivshift/char/capacitance.py, `decks/capacitance.sp`), in the pin's first sensitising state with the cell driving 1 fF (the index's smallest load):

| definition | record keys | charge | ramp |
|---|---|---|---|
| over the input's own transition | `rise_transition`, `fall_transition` | from the start of the ramp until the input reaches its rail, over the supply | 0.0576 ns, the middle of the shipped index's first interval |
| to the input's threshold | `rise_midpoint`, `fall_midpoint` | until the input crosses its 50% threshold, over half the supply (Liberty's `receiver_capacitance1`) | the corner's FO4 transition |
| over the whole swing | `rise_swing`, `fall_swing` | until the cell has settled, over the supply | 0.0576 ns |

The FO4 transition is the rise and fall transition of sg13g2_inv_1 driving four sg13g2_inv_1 behind a shaping sg13g2_inv_1 that drives four too (`decks/fo4.sp`), on the corner's own netlist of the inverter, run first in each corner's run. At tt 1.20 V 25 C it is 0.0889 ns rising and 0.0755 ns falling, within 0.1% of a batch deck at a 0.5 ps step (tests/test_capacitance.py), and 0.687 and 0.963 ns at 0.55 V.

The libraries carry the whole-swing charge (`DEFINITION` in ivshift/liberty.py): it has the smallest worst error over the timed paths of the three designs at the three kit corners, both aged corners and the 25 C fresh corners of 0.90 and 0.55 V, 8.89% against 19.96% over the input's own transition and 17.37% to the threshold. The two smaller definitions make the paths optimistic below 1.20 V, by up to 20% at 0.55 V. doc/user-guide.md (Pin capacitance) gives the worst error of every corner by definition and names the runs; `python3 -m ivshift paths` times every path on a library of each definition written from the same records.

One capacitance cannot give both a driver's delay and the next stage's. tests/test_capacitance.py runs sg13g2_inv_1 driving sg13g2_inv_1, from the corner's FO4 edge, against the same driver into a fixed capacitor of the library's value (tests/cases/capacitance_inv_chain.sp), at 1.20, 0.90 and 0.55 V, 25 C, and at 0.55 V, -40 C. Into the whole-swing charge the driver is 5.2% to 11.1% slower than into the real receiver, so all eight cases stand on `signoff/pending` against their 2% bound, while the charge to the threshold gives the driver's delay within 1.4% in every case and still times the paths worse. signoff compares each pin's mean capacitance with its own charge over the whole swing within a factor of 1.35; that is the definition the libraries carry, so no configuration declares capacitance as differing and signoff compares it at every corner.

## Stress and the RD model

A PMOS is stressed in an input state when its gate is below its source by more than its threshold, as the kit's PSP model reports both at the operating point of that state (`decks/stress.sp`). Its duty is the probability of the states in which it is stressed, with each input high half the time unless a workload file gives other probabilities:

```toml
# probability that each input is high
[sg13g2_inv_1]
A = 0.1
```

Pass it with `--workload FILE` to `python3 -m ivshift stress` and `python3 -m ivshift rd`. A stack PMOS whose source sits on a node between two off devices is judged by the leakage level of that node in the operating point, so in sg13g2_nor3_1 the middle PMOS (XP1) is stressed in three of eight states, not two, and that count changes at -40 C for some supplies.

`ivshift/rd.py` is the reaction-diffusion model of Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI Circuits: stress by its equation 2.7, recovery by equation 2.8, and the long-term bounds of equations 2.12 and 2.13. Its constants are those of the thesis's Table 5.1, kept with their transcribed text and reading in `ivshift/data/rd_constants.toml`. They come from a 90 nm study and are not fitted to SG13G2. A stressed PMOS sees a square wave of its duty at a 1 s period, integrated cycle by cycle in chunks of 10^7 cycles. A PMOS stressed in every state is under static stress, one unbroken phase, and one never stressed does not age.

Two of the constants are uncertain, and you must read every aged figure with both in mind. K1 has lost its mantissa. Its value 2.6 is calibrated to the 6.7 mV between duties 0.5 and 0.1 after 10 years at 1.2 V and 75 C that the same thesis gives in its Section 5.1, with the kit's own PMOS threshold in place of the lost one. A threshold within 0.1 V of that one moves the mantissa between 2.0 and 3.5, its plausible range, and doc/results.md gives the aged delays at both ends. The recovery constants ξ1 and ξ2, used as printed, make periodic stress age a PMOS more than static stress at every duty, and stand on `signoff/pending`.

`make rd` includes a 0.01 s stress period, whose 3·10^10 cycles over 10 years take about 12 minutes on one core, a hundred times the 7.2 CPU seconds of one 10-year trajectory at 1 s (doc/results.md, Stress and ΔVth), so it is left out of CI. `python3 -m ivshift report --ageing` rewrites the stress and ΔVth section of doc/results.md from the last `rd` run.

## Aged corners

An aged corner describes a part that spent its age at one stress condition and is read at the corner's own supply and temperature. The stress condition is 1.20 V and 125 C unless you give `--stress-vdd` and `--stress-temp` to `python3 -m ivshift lib`, and one condition holds for every aged corner of a run. The RD model reads each PMOS's Vgs and Vth from an operating point at the stress condition only, so the gate shifts depend on the age and not on the corner, and every aged corner of one age has the same netlists. A monitor that aged ten years at 1.20 V and 125 C and is read at -40 C therefore keeps the ΔVth of ten years at 125 C, not that of ten years at -40 C, which is about five times smaller.

In `build/<corner>/<cell>.sp` each PMOS gate source holds its ΔVth as a literal, so that the gate sees its input plus the shift and the PMOS is weaker. `build/<corner>/ageing.json` keeps each PMOS's duty, bias and shift with the stress condition, and the header comment of each aged library states the condition, the age and the stress period. signoff simulates the same netlists, and the aged corners set `unlike_kit` in `signoff/ivshift-aged.toml` and `signoff/ivshift-aged-ci.toml`, because the kit's tables describe fresh parts.

A weaker PMOS slows the rising edge of the stage whose PMOS drives the output. It also lowers the switching threshold of an inverting stage, so an aged `cell_fall` can be shorter than fresh. In sg13g2_mux2_1 and sg13g2_xnor2_1, whose output follows an internal stage, an aged `cell_rise` at slow input slews can be shorter than fresh too, because that internal stage's threshold falls with its weaker PMOS: at the slews and loads that the committed 10-year library (`lib/ivshift_tt_1p20V_25C_10y.lib`) shares with the committed fresh one, 35 of the 350 `cell_rise` entries of sg13g2_mux2_1 and 25 of the 432 of sg13g2_xnor2_1 are shorter than fresh, all at input slews of 0.6408 ns or more, and none of the other four cells' entries is. A0 of sg13g2_mux2_1 at 2.5074 ns into 0.001 pF rises in 0.308 ns at 10 years against 0.368 ns fresh. An aged rising output is therefore not always slower than fresh, which a hold check has to allow for. `make polarity` judges the output-rising delay of `sg13g2_inv_1`, whose PMOS drives its output: at 10 years it must rise at least 5% slower than fresh at 0.174 ns and at 2.5074 ns, both into 0.039 pF. It runs those two points, not a corner, and exits 1 when either misses. With the gate-offset source reversed (`tests/faults/offset_polarity.patch`) both points miss.

`python3 -m ivshift report --aged` rewrites the aged-corner section of doc/results.md from the last aged runs, `make k1` and `make polarity`.

## Method study

`make study` asks which shortcut of Online NBTI Wear-out Estimation could give the libraries' ΔVth in place of full integration. It runs `python3 -m ivshift study`, then `python3 -m ivshift report --study`, which rewrites the Method study section of doc/results.md. For every PMOS of the six cells it draws pseudo-random input patterns at a 1 s period, each input high with probability 0.5, passes them through the cell's stress table at the stress condition (1.20 V, 125 C), and integrates every stress and recovery phase of the resulting waveform to 10 years through `ivshift/rd.py`. Beside that reference it runs:

| method | reference | settings |
|---|---|---|
| time slicing | Online NBTI Wear-out Estimation, Section 5.1 | K = 10, 100 and 1000 periods merged into one stress and one recovery phase |
| waveform compression | same, Section 6.1 | run-length mean and standard deviation over the first 10,000 periods, runs regenerated from normal distributions, and the mean-only variant of Figure 6-2 |
| extrapolation | same, Section 6.2 and Table 5 | 20 points of the full integration over the first 10,000 periods, fitted with lmfit by the linear, exponential, quadratic, cubic, posynomial and first- and second-order logarithmic families |

Every method is scored by its relative error against full integration at 1 day, 30 days, 1 year and 10 years, none of which any fit or statistic saw, against a bound of 5%. The seeds, the period, the scored times, the slices, the windows and the bound are in `ivshift/data/study.toml`, and you can give another file with `--config`. A missing or garbled configuration stops the run with one line. The run writes `build/study/study.json`, the whole error table `build/study/errors.csv` and `build/study/histograms.txt`, and prints an error histogram per method and cell, every miss and the verdict. Each finished PMOS is kept in a journal under `build/study/`, so a stopped run resumes.

Every miss stands on `signoff/pending` as `study:METHOD:CELL:PMOS:TIME` with its measured error, and a fit that does not converge as `study:METHOD:CELL:PMOS:fit`. The run exits 1 when its misses and those rows differ, and `make study STUDY_FLAGS=--write-pending` replaces the rows of the cells it ran by its own. `make study JOBS=1 STUDY_FLAGS=--write-pending` at 7d00ac0 ran the 22 PMOS in 696 s wall-clock on one core and left 687 misses (doc/results.md, Method study). CI runs `make study-ci`, the same study on sg13g2_nand2_2 alone, which took 90 s wall-clock and 170 CPU seconds pinned to 2 cores with `taskset -c 0,1` at 41841b2.

On that run the only method with no miss is compression by the mean alone, 2.8 times faster than full integration because it needs no input patterns past the first 10,000 periods, while its own integration is no faster. Time slicing misses by up to 45% at 1 day with K = 1000, and the second-order logarithmic fit, the extrapolation with the fewest misses, by up to 15.1% at 10 years. The errors depend on ξ1 and ξ2. With ξ2 = 0.5 in place of the printed 0.5e-4, time slicing at K = 1000 on sg13g2_inv_1 misses by 4.4% at 1 day instead of 45%. The verdict therefore stays on `signoff/pending` under `design:rd:xi`, and the libraries keep full integration of a square wave of each PMOS's duty until ξ1 and ξ2 have a cited source.

## Temperature inversion

`make inversion` (`python3 -m ivshift inversion`, then `python3 -m ivshift report --inversion build/release`) reads each default arc's `cell_rise` and `cell_fall` at 0.174 ns and 0.039 pF from the fresh release libraries of 1.20, 0.90 and 0.55 V at their six temperatures, and fits a not-a-knot cubic spline through the six values of each edge. Where the spline's slope changes sign inside -40 to 125 C there is a turning point: a minimum is the edge's inversion point, and a maximum is listed beside it. An edge whose slope keeps its sign has none in range, and the report gives the sign. No figure averages edges or arcs, because the two edges of one arc can turn in opposite senses (at 1.20 V the fall edge of sg13g2_inv_1 has a minimum and its rise edge a maximum).

The reference is a direct sweep in ngspice at the same point every 2.5 C, taking at each temperature the slowest side state of each arc, as the library's default arc does. Each turning point of the sweep lies at the vertex of the parabola through the three samples around it. The sweep runs first at the supply's own step counts and truncation tolerances, the ones its libraries ran with, and then at 24,000 and, if needed, 60,000 steps over the window with `trtol=1`, until a repeat moves no turning point by more than 1 C. The last sweep is the reference, and 60,000 steps are the step probes' 1 ps cap over 60 ns. A sweep whose time points are left to truncation control is not smooth in temperature: sg13g2_inv_1 at 1.20 V, with `trtol=1` and anything from 25 to 1,600 steps over 60 ns, gives `cell_rise` five minima and six maxima between 10 and 60 C, and 6,000 steps still three turning points, while 24,000 steps give one maximum at 42.9 C and the 1 ps cap one at 42.7 C (runs of `run_sweep` outside the project's commands at c00253c's sources, before the sweep's counts were set). A library edge passes when it has the same turning points as the sweep, each within 5 C. doc/results.md (Temperature inversion) gives the reasons for that bound, which was fixed before any comparison. Because the delay moves by only a few percent over the range at 1.20 V, a step error that differs between the ends of the range moves a turning point by degrees. Where an edge moves by less than 2% over the range, the libraries and the reference sweep must therefore lie within 0.02% of runs with the step probes' 1 ps reference cap at each library temperature. Each edge that misses either stands on `signoff/pending` by supply, cell, arc and edge with its error.

The release holds that point for you. Once a supply's two extreme temperatures have run fresh, every cell with a default-arc edge whose delay at 0.174 ns and 0.039 pF differs by less than 2% between them has that point of every sensitising state run again at 60,000 steps over the window with `trtol=1`, and the result replaces the table entries there in each fresh library of the supply (`ivshift/char/held.py`). A spread of under 2% over the six temperatures implies one of under 2% between the two ends, so every edge that needs the hold gets it. The records keep the supply's own step counts, the supply plan lists the held cells (`held = [...]`), each held library says so in its header, and the runs are kept in a journal under `ROOT/char/<corner>/held/` with their cost in `held.json`. Aged corners are not held, because the inversion reads fresh libraries only.

CI runs `make inversion-ci`: sg13g2_inv_1 alone at the six temperatures of 1.20 V, characterised with `lib` on the plans of `tests/cases/inversion/` (written from a release by `python3 -m ivshift inversion --case-out tests/cases/inversion --vdd 1.20 --cell sg13g2_inv_1`), then its sweep and comparison. `inversion` exits with status 1 when a miss is not a row of `signoff/pending`, or when a row of the supplies and cells it ran no longer misses.

## Mapping and timed paths

`make paths` proves that a written library works in a flow. For each library, Yosys maps three designs of `tests/cases/` onto it with `tcl/map.tcl`: a 4-bit ripple-carry adder (adder4), a 4-bit magnitude comparator (compare4), and a 4-to-1 multiplexer with an and-or-invert flag (mux4). Between them they use all six cells. `python3 -m ivshift paths --design FILE --top NAME` maps and times a design of your own in their place, from any folder, on the libraries in `--lib-dir` (`build/lib/`). It must map onto the library's cells, and ABC needs at least three cell kinds in the library. A mapped netlist that uses no cell of the library, keeps an unmapped gate, ties a net to a constant (the library has no tie cell) or leaves an output undriven stops the run.

`tcl/paths.tcl` drives every input with a 0.174 ns transition, loads every output with 0.039 pF (the shipped grid's third points), and reports for each of the three worst endpoints of a design the 20 longest paths by pins, rising and falling. A graph-based report can name a path that no input vector makes switch, because it takes the worst sense of each non-unate arc and ignores reconvergent fanout (in adder4, b[0] falling to cout rising). For each endpoint and edge the run therefore takes the longest reported path under which some vector of the other inputs makes every net of the path switch and the endpoint take its edge, and counts the longer false paths it passed over. Inputs outside the endpoint's fan-in are held low. OpenSTA times the path again under case analysis of each such vector, which selects the `when` arcs of that state, and the vector it finds slowest is kept. A held input gets a transition of zero, because OpenSTA merges the slews of arcs from constant inputs into the nets they drive.

`decks/path.sp` then runs the kit's transistor netlists of the mapped design, the same `build/<corner>/<cell>.sp` files that the library was characterised from, with the start point driven by the same straight ramp and the other inputs held at the vector. It measures the delay from the input's 50% crossing to the endpoint's last 50% crossing in the reported direction, and checks that every net of the path starts and ends within 2% of the rail that the vector gives; a path that does not switch is an error. Each run lasts 5 ns, or ten times the path's graph-based arrival if longer, at 200 steps with the arc deck's tolerances. The OpenSTA arrival under the vector must be within 10% of the ngspice delay on every path. The comparison is an accuracy gate: a miss prints a `path miss:` line and fails `make paths` and CI, and never stands on `signoff/pending`. `python3 -m ivshift paths --retime` times the stored netlists and vectors again with the current libraries against the stored ngspice delays, which the `slow_arc` fault uses.

Every path is timed on a copy of its library for each other pin capacitance definition too, `build/paths/<corner>/capacitance_<definition>.lib`, written from the same records (section Pin capacitance), and doc/results.md gives every error. `make aged` times the two aged corners the same way. Their netlists carry the gate shifts of their age, so each aged library is compared with the very ageing it was characterised from. In the path runs of doc/results.md (Timed paths) every path of the seven corners is within the bound on the written libraries, the worst being +8.89% at tt 1.20 V 25 C, 10 years (compare4, a[3] rising to lt falling).

tests/test_paths_spice.py checks mux4 at tt. The single-cell path to busy equals the `when` arc's table entry exactly, because the transition and load are grid points. The two-stage path to y agrees with a plain batch deck (tests/cases/path_second_mux4.sp) within 0.5%, and a 15% error in the arc that busy runs through (tests/faults/slow_arc.py on a copy of the library) fails the comparison. The `slow_arc` fault of `signoff/ivshift.toml` plants the same error in the built tt library and times the stored paths again.
