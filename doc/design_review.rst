Design review findings
======================

This page is the project's table of design-review findings. Each row gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. A finding whose part is not built yet names the part that will cover it, and it stands on ``signoff/pending`` under the key given until that part passes. The findings are grouped by the review that raised them: the first review of the design, a second review by reading, a review after the first corner was characterised, a review of the cost revision, a review of the committed samples, a review of the release over several machines and a review of the low-supply release. Severity is high where a wrong library could pass signoff, medium where a check, a figure or a budget fails in a way you can see, and low where only cost is at stake.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1 ``reset`` undoes temperature and offsets
     - With the temperature at -40 C and a 50 mV gate offset applied, ``alterparam`` with ``reset`` returns the PMOS vth to its 27 C value (0.4393 V in place of 0.4792 V) and the offset to 0 V. Every point after a slew or supply step then runs fresh at 27 C, and a 1-year library equal to fresh could pass signoff.
     - high
     - The engine applies temperature and every gate offset again after each ``reset``. Before each batch it reads back one PMOS vth and one offset voltage, and a mismatch is an error. Since the cost revision the arc deck has no ``reset`` at all (T1): every gate offset is altered and read back on each change of temperature or age.
     - ``tests/test_spice.py::test_moved_point_equals_a_fresh_load`` (each of the six cells, after moves hot to cold, cold to hot, fresh to aged and aged to fresh, equals a circuit loaded with every value written in; row T1), in place of the earlier test of a point after ``alterparam`` and ``reset``.
   * - O2 Polarity check fails on a correct design
     - For ``sg13g2_inv_1`` at tt 1.20 V 25 C, 2.5074 ns and 1 fF, a +30 mV offset shortens ``cell_fall`` from 144.48 to 104.83 ps (``tests/test_polarity.py::test_weaker_pmos_shortens_cell_fall``, 25 steps per run), because a weaker PMOS lowers the switching threshold. A rule that aged delay exceeds fresh at every entry fails on a clean copy, and a reversed ring falls outside a 0 to 80 mV bracket and raises.
     - medium
     - The check uses output-rising delay of single-stage inverting arcs, and the ring inversion searches a signed range of -40 to 80 mV.
     - ``python -m ivshift polarity`` (``make polarity``, in CI): ``sg13g2_inv_1`` ``cell_rise`` at 10 years must exceed fresh by 5% at 0.174 ns and at 2.5074 ns, both into 0.039 pF. The ``offset_polarity`` ``[[fault]]`` entry of ``signoff/ivshift.toml`` reverses the gate-offset source (``tests/faults/offset_polarity.patch``), and the check then fails on its values (-14.6% and -38.8% against +19.0% and +43.0% on a clean copy). ``tests/test_polarity.py`` holds the margin just past its limit, both orders, and missing or garbled points.
   * - O3 Periodic stress ages more than constant stress
     - With ξ1 = 0.9e-9 and ξ2 = 0.5e-4 as printed in Table 5.1 of Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI Circuits, at 25 C and a 1 s period, a 50% duty gives 3.61 times the static ΔVth at 1 and 10 years and α = 0.9 gives 5.2 times. Even ξ2 = 0.5 gives 1.12 times at α = 0.9.
     - high
     - The constants are used as printed. The ratio of dynamic to static ΔVth is a reported figure with a test that it stays at or below 1, and a violation is a listed miss in every report.
     - ``tests/test_rd.py::test_dynamic_at_or_below_static`` (α from 0.1 to 0.9 at 125 C and a 1 s period, after 1 day, 30 days and 1 year) and ``test_ratio_misses_just_past_the_bound`` (the comparison in both orders). Every duty misses, 2.50 at α = 0.1 to 5.20 at α = 0.9 after 10 years (``python -m ivshift rd``, doc/results.md), so each stands on ``signoff/pending`` as ``test:rd:ratio:ALPHA`` with ``design:rd:xi``.
   * - O4 K1 has lost its mantissa
     - Only "e+25" of K1 survives in Table 5.1 of Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI Circuits, and its Table 2.1 has lost K. ΔVth scales as K1^(2/3), so the lost digit moves every aged ΔVth by up to 4.6 times.
     - high
     - K1 is calibrated to the one surviving figure that states its condition, the 6.7 mV between α = 0.5 and α = 0.1 after 10 years at 1.2 V and 75 C in Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI Circuits, Section 5.1. The assumption and what the other figure comes out as are written beside the value, and the aged delay is reported at both ends of the calibration's plausible range. Checks that do not need K1 stay free of it.
     - The mantissa 2.6 and its plausible range 2.0 to 3.5 in ``ivshift/data/rd_constants.toml``. ``tests/test_rd.py::test_k1_plausible_range_from_the_threshold_spread`` recomputes both from the kit's PSP threshold, and ``test_shift_scales_as_k1_to_two_thirds`` and ``test_k1_mantissa_range`` hold the scaling and the range. ``python -m ivshift k1`` gives every default arc's delay at 10 years at both ends of the range (doc/results.md, Aged corners).
   * - O5 Rings age unequally
     - In the ``sg13g2_a221oi_1`` ring (A1 = B1 = 0, A2 = B2 = 1), XP0 and XP1 are stressed in every state while XP2 on C1 sees α = 0.5. One ΔVth on every PMOS recovers a value that matches no device.
     - medium
     - A ring's age is the RD model's per-PMOS pattern for its stress mode, scaled by one factor. The recovered figure is the ΔVth of the arc PMOS.
     - Not built yet. The ring oscillators will cover it with planted cases built from that pattern. Pending key ``design:rings``.
   * - L1 Polarity check fails on a correct design
     - The O2 case seen across offsets. At 2.5074 ns and 1 fF, ``cell_fall`` is 144.48, 131.27 and 104.83 ps for 0, 10 and 30 mV, while ``cell_rise`` grows from 103.07 to 123.12 and 163.39 ps (``tests/test_polarity.py::test_weaker_pmos_shortens_cell_fall``).
     - medium
     - As O2.
     - As O2, and ``tests/test_polarity.py::test_weaker_pmos_shortens_cell_fall`` holds the fall shortening and the rise lengthening at 0, 10 and 30 mV.
   * - L2 Static stress through the integrator grows as t^(1/3)
     - Each 1 s stress phase adds Kv·√1 s to u, so at α = 1 u grows with the cycle count and the log-log slope from 10^5 to 10^6 s is 0.333. At α = 0.999 the result at 10^5 s depends on the period (71, 44 and 21 at 0.01, 1 and 100 s), and equation 2.13 of Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI Circuits divides by zero at α = 1.
     - high
     - Unbroken stress is one phase. α = 0 is handled as no stress and α = 1 as static stress. The 1 s period is stated with the model's dependence on it, and the study reports periods of 0.01, 1 and 100 s.
     - ``tests/test_rd.py::test_static_slope_is_one_sixth`` (slope 0.1667 from 10^7 to 3·10^8 s), ``test_static_stress_is_one_phase_at_every_period`` and ``test_never_stressed_does_not_age``. ``test_random_bound_undefined_at_static_stress`` (equation 2.13 at α = 1 is an error). The period table of doc/results.md gives 0.01, 1 and 100 s.
   * - L3 K1 has lost its mantissa
     - The O4 case.
     - high
     - As O4.
     - As O4.
   * - L4 Inversion metric averaged opposite edges
     - At 1.20 V, 0.174 ns and 39 fF, ``sg13g2_inv_1`` ``cell_fall`` has a minimum at 25 C and ``cell_rise`` a maximum at 42.5 C, while their mean peaks at 82.5 C where neither edge turns. At 1.10 V the mean is monotonic although ``cell_fall`` has a minimum at 65 C.
     - medium
     - The figure is reported for each edge of each default arc, with minima as inversion points and maxima listed apart. The dense sweep runs on the same edges.
     - ``ivshift/inversion.py`` reports each edge of each default arc, minima as inversion points and maxima apart, against a dense sweep of the same edges (``tests/test_inversion.py``: a maximum is not an inversion point, swapped edges fail, and ``test_turning_points_of_the_sweep_against_batch_ngspice`` finds the fall minimum and the rise maximum of ``sg13g2_inv_1`` at 1.20 V in batch ngspice as the engine does). Run for ``sg13g2_inv_1`` at 1.20 and 0.90 V (doc/results.md, Temperature inversion): at 1.20 V the sweep puts the fall minimum at 25.3 C and the rise maximum at 42.8 C. The other cells and 0.55 V stand under ``design:inversion``.
   * - L5 Rings at 0.55 V do not start, and the wrong kit loads
     - A 41-stage ``sg13g2_nand2_2`` ring at 0.55 V and -40 C held every node at 0.2865 V for 600 ns from its operating point, and from alternating initial conditions it runs at a 110.8 ns period. ngspice ran two threads with OMP_NUM_THREADS=1, and with this machine's PDK set to sky130A the kit's ``.spiceinit`` loads the wrong OSDI files.
     - medium
     - The engine sets ``PDK=ihp-sg13g2`` and ``num_threads=1`` in every worker. Rings start from alternating initial conditions and must give a first full period, and the ring table has its own budget line with a measured CI subset.
     - ``tests/test_spice.py::test_wrong_pdk_fails`` (``PDK=nokit`` fails with a clear error). The ring part is not built yet, and the ring oscillators will cover it with a ring test at 0.55 V and -40 C. Pending key ``design:rings``.
   * - B1 Release set over budget
     - Refining every one of the 165 release corners as the kit corners are refined costs 8,149 to 10,108 core-seconds a corner (doc/results.md, the kit corners refined at be08c0b and 3c6f1d0), 47 to 58 hours on 8 cores against one night of 8 hours.
     - medium
     - A fixed step count per run, checked against a 1 ps run. The grid is refined at each supply's extreme temperatures and reused at the others, and ``make release`` takes a corner count so that it resumes across sessions.
     - The Cost section of ``doc/results.md`` projects the release with grid and step-count reuse from the same kit corners: 10.5 hours on 8 cores, over the night, so it stands on ``signoff/pending`` as ``design:budget:release``. The release run is not built yet. Pending key ``design:release``.
   * - B2 CI over 60 minutes on 2 cores
     - The three-corner sample, a polarity fault that recharacterised the aged corners, five more temperatures for the inversion check and the ring cases came to about 64,000 core-s, against 7,200 core-s available.
     - medium
     - Fixed step counts, the polarity fault caught at one grid point and one ring run, the inversion check on ``sg13g2_inv_1`` at 1.20 V, two planted ring cases and the study on one cell. The step count is chosen per cell and corner against 1 ps runs at two grid points (the fastest point, and the largest slew into the smallest load), because a count set at the fastest point alone missed by 10% at the slow-ramp corner of the grid. CI characterises the three kit corners at the grids and step counts of their committed plans.
     - CI's own run time, printed by ``.ci/run``. With the aged sample (three cells at both aged corners, 335 core-seconds) and the polarity check, ``.ci/run`` on a clean clone of 2031503 passed in 2,798 s on 2 cores (``taskset -c 0,1``), inside the 60 minutes and above the 45 planned. The aged corners' other three cells cost 3,482 core-seconds more, which is why CI leaves them to ``make aged``.
   * - B3 Ring table cannot give 2 mV off its grid
     - The six rings hold 1,806 devices, so a 9-point ΔVth axis over the full grid costs about 203,000 core-s. Linear interpolation in supply from 0.90 to 0.75 V misses ln f by about 2%, which is about 12 mV.
     - medium
     - Each case is inverted by root finding with ngspice ring runs at its own supply and temperature. The published table holds only the Liberty's points at three ages.
     - Not built yet. The ring oscillators will cover it with the planted cases. Pending key ``design:rings``.
   * - B4 RD integration slower than planned
     - β depends on the cycle index, so each of the 3.156·10^8 cycles in 10 years needs its own value. A trajectory took 7 to 17 s against a plan of 2 s, and an unchunked float64 array is 2.5 GB.
     - low
     - One normalised trajectory per duty and temperature, scaled for each PMOS and supply, integrated in chunks of 10^7 cycles and budgeted at 20 s.
     - The benchmark line of doc/results.md (``python -m ivshift rd``, one 10-year trajectory at a 1 s period in a fresh process), ``tests/test_rd.py::test_integrator_against_a_plain_loop_across_chunks``, and the CPU seconds of the method study's full integration of every PMOS's pseudo-random waveform over 10 years (doc/results.md, Method study).
   * - B5 Worker memory grows with every run
     - ngspice keeps every transient as a plot, about 1.5 MB per 4,000-step ``sg13g2_a221oi_1`` run, so a worker passes 2 GB after about 1,400 runs, while a refined kit corner runs 21,830 to 44,714 simulations on 8 workers or fewer (doc/results.md).
     - medium
     - The engine runs ``destroy all`` once a run's measures are read.
     - ``tests/test_spice.py::test_memory_flat`` (1,000 runs in one worker with resident memory flat).

Second review
-------------

These cases were found by reading the design, and nothing was simulated for them. Each holds by the reasoning given. The fix states the rule that the part must follow, and a part built since then names the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 Stress tied to operating condition
     - An aged corner takes its stress at its own supply and temperature, so no corner set describes one aged chip. A monitor that lived ten years at 1.20 V and 125 C and is read at -40 C would get the ΔVth of ten years at -40 C. With Ea = 0.49 eV and n = 1/6, ΔVth goes roughly as exp(-Ea/6kT), about 5.4 times smaller at -40 C than at 125 C.
     - high
     - An aged corner carries a stress supply and temperature apart from its operating supply and temperature, and both are stated in the library comment and in the corner's record. By default one stated stress condition applies across the whole operating grid.
     - ``tests/test_aged.py::test_operating_corner_does_not_enter_the_shifts``: four 1-year corners at 1.20 and 0.55 V and at 25, -40 and 125 C carry exactly the same gate offsets in their netlists, and a stress condition of 1.20 V 25 C or 0.55 V 125 C changes them. Each aged library states its stress condition, age and period in its header comment, and doc/results.md with its figures.
   * - S2 Inversion bound set from the error it limits
     - Per-corner step counts allow up to 0.5% error at each temperature. An error running from -0.5% at -40 C to +0.5% at 125 C can move a fitted minimum by about 30 C, while the rise and fall turning points are only about 17 C apart.
     - medium
     - The bound is fixed in advance below the rise-to-fall gap, without using the fit's error. Every temperature of the reference point is simulated with one common, tightened step and tolerance setting.
     - The bound of 5 C and its reason stand in ``ivshift/inversion.py`` (``BOUND_C``), set before the first comparison ran; ``tests/test_inversion.py`` has a case 5.1 C off that fails and 4.9 C off that passes, in both senses, and swapped edges that fail. The sweep runs every temperature of a supply at one setting, and its repeat from 24,000 to 60,000 steps moved ``sg13g2_inv_1``'s turning points at 1.20 V by 0.35 C at most.
   * - S3 Study verdict rests on ξ1 and ξ2
     - Time slicing (Online NBTI Wear-out Estimation, Section 5.1) with K = 1000 at 50% duty, scored at 1 day, is about 48% off with ξ2 = 0.5e-4 and about 1% off with ξ2 = 0.5.
     - high
     - The study's verdict, the aged corners and the ring ageing patterns stay pending until ξ1, ξ2 and K1 have a cited source and dynamic ageing stays at or below static.
     - ``python -m ivshift study`` (``make study``; doc/results.md, Method study) prints every figure with the constants in use and scores every method on one PMOS with ξ2 as printed and with 0.5 (time slicing at K = 1000 on ``sg13g2_inv_1`` XP0 at 1 day: -45.00% and -4.43%). Its verdict stands under ``design:rd:xi``, and each miss stands on ``signoff/pending`` as a ``study:`` row, which ``make study-ci`` compares in CI for ``sg13g2_nand2_2``.
   * - S4 Held rings have no single arc ΔVth
     - An ``sg13g2_nand2_2`` ring held with B = 0 leaves every arc PMOS unstressed. An ``sg13g2_inv_1`` ring held at one stage has stressed and unstressed arc PMOS in alternate stages, a factor of 2 apart.
     - medium
     - Each ring's held state is defined stage by stage and names the stressed PMOS whose ΔVth is reported. A mode that leaves the arc PMOS unstressed is rejected, and planted cases record their stress mode and include held ones.
     - Not built yet. The ring oscillators will cover it. Pending key ``design:rings``.

Review after the first corner
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Aged low-supply corners run past the slew index
     - ``sg13g2_nor3_1`` A to Y at 0.55 V and -40 C into 0.5 pF has a fresh rise slew of 144 ns and 330 ns with PMOS offsets near 50 mV. Linear extrapolation past an index that ends at 144 ns misses ``rise_transition`` by -20.6%, and no check runs a point beyond the index.
     - high
     - The slew extension is taken at the supply's slowest corner (oldest age, slower extreme temperature), and every written output transition must lie inside its library's slew index.
     - The Liberty writer refuses a library with an output transition past its slew index (``tests/test_liberty.py::test_transition_just_past_the_slew_index_fails``), on every library the release writes too. A release supply takes its slew index and window from every state at the largest slew into the largest load at -40 and 125 C, fresh and at 10 years (``ivshift/release.py``, ``size_supply``; ``tests/test_release.py`` for each decision of a sizing round in both orders). The release run of this revision (doc/results.md, Release grid) sized 0.55 V at ``tt_0p55V_m40C_10y``: slew index to 690 ns, window 9.7 us.
   * - R2 Vgs and Vth read at the read corner
     - Stressed at 1.20 V and 125 C, the ``sg13g2_inv_1`` PMOS has Vgs - Vth of 0.830 V, against 0.183 V at 0.55 V and 125 C and 0.074 V at 0.55 V and -40 C. A build that read them at the corner would under-age the low-supply corners by half or more and still pass a test that varies temperature only.
     - high
     - The RD model reads only the stress condition.
     - ``tests/test_aged.py::test_operating_corner_does_not_enter_the_shifts`` takes its corners across two supplies (1.20 and 0.55 V) and two temperatures, and a stress supply of 0.55 V lowers every offset (64.85 to 15.63 mV at 1 year).
   * - R3 The ring-cut check compared two ageings
     - OpenSTA timed the cut ring on a Liberty aged from random-input duties, while the ngspice ring used the ring's own pattern. Periods differed by 8 to 19% at 0.55 V and -40 C.
     - medium
     - The timed-path check uses an ngspice ring built from the library's own cell netlists.
     - Not built yet. Pending key ``design:rings``.
   * - R4 Grid reuse alone missed the release budget
     - 20 refined corners and 145 reused ones come to about 3.1 to 3.2 h on 8 cores before union grids and low-supply extensions.
     - low
     - Grid and step-count reuse per supply, and a cheaper simulation per point.
     - Built: ``make release`` sizes each supply once, refines at its two extreme temperatures fresh (and, since the low-supply review, at its sizing corner) and runs every other corner on each cell's union grid (``tests/test_release.py::test_reused_corner_runs_each_cells_own_union_points_only``). In the release runs the 1.20 V supply cost 79,064 core-seconds and 0.90 V 55,309 before the probes chose a truncation tolerance, which projects the release at 21.5 h on 8 cores (doc/results.md, Release grid). At 0.55 V, with every cell at ``trtol=1``, the sizing cost 8,077 core-seconds and the refined corners 13,934 (-40 C, 24x11) and 26,430 (125 C, 23x23); their union grid of 26x23 puts a reused corner near 9,300 and the supply near 197,000. The budget is not met and stands under ``design:budget:release``.

Review of the cost revision
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1 ``alter`` without ``reset`` carried thresholds and offsets across corners
     - With one circuit per cell and process, a worker that finished tt 1.20 V 10 years and moved to tt 1.15 V fresh would keep thresholds written for 1.20 V (slew read at 20.9 to 83.5% of the swing) and every offset source it did not alter at its 10-year value, and the read-back of one source would pass.
     - high
     - One arc circuit per cell, process and supply, with the supply's thresholds and window end written into the deck text; every gate-offset source, zeros included, altered whenever the temperature or the age changes, and all of them read back from the next operating point, and again at the start of every row of loads.
     - ``tests/test_spice.py::test_moved_point_equals_a_fresh_load``: for each of the six cells, the fastest grid point and the largest slew into the largest load, visited in one circuit after moves hot to cold, cold to hot, fresh to aged and aged to fresh, each in both orders of the two points, equal a circuit loaded with every value written in (delay, slew and supply charge of both edges, to 1e-6). ``test_moves_change_the_point`` shows each move changes the point. ``tests/test_aged.py::test_offset_that_reads_other_than_set_stops_the_run`` and ``test_offset_source_missing_from_the_circuit_stops_the_run`` hold the read-back.
   * - T2 The 4.5 h release budget did not hold either
     - At 0.09 core-seconds per run the 165 corners' table points take 4.6 h before refinement, and the 66 ms of one pinned-core run explain about half of the 0.146 core-seconds per run recorded with 8 workers.
     - medium
     - The release budget is one night, 8 h at most on 8 cores, set from the cost per run measured with 8 workers.
     - doc/results.md, Cheaper arc runs and Cost: planned kit corners at d7c6adb cost 0.093 to 0.096 core-seconds per run with 8 workers, and the release set projected to 7.9 h on 8 cores with the step probes run once per supply; with cell-centre checks at the extreme temperatures (C1) the Cost section now projects 10.5 h from the kit corners planned at fc9054b. It stands on ``signoff/pending`` as ``design:budget:release`` until one 0.55 V corner is measured and grid reuse is built (the release grid).
   * - T3 Energy in the step rule could not be judged as budgeted
     - Probes over the output edge only cannot judge energy over the window, and a 1 aJ floor accepts the 0.74 aJ miss of ``sg13g2_nor3_1`` B_A0_C0.
     - medium
     - Step probes at -40 and 125 C at the fastest point, the largest slew into the smallest load and the largest slew into the largest load, each against a 1 ps run over the whole window: timing within 0.5% or 0.2 ps at both temperatures, internal energy within 1% or 0.1 aJ at 125 C. Energy is read from the charge capacitors of ``decks/arc.sp``.
     - The step probes' records (``step_choice`` in each refined record) and the counts in the committed plans: at ss 1.08 V ``sg13g2_nor3_1`` needs 70 steps and ``sg13g2_a221oi_1`` 50, both set by timing at -40 C, and every other cell and kit corner 25 (``make lib`` at d7c6adb). ``tests/test_plan.py`` holds the probe temperatures, energy judged at 125 C only, each limit just past, and the largest count in both orders; ``tests/test_measure.py::test_charge_readings_agree`` compares the two charge readings with a 1 ps run.
   * - T4 The fixed window at 0.55 V was set before the corner's delays were known
     - At 0.55 V and -40 C the largest ramp is at least 125 ns, and the window must reach 182 to 297 ns, three to five times the 60 ns on which the step counts were measured.
     - medium
     - The window is sized per supply from its slowest corner, and a run whose crossing is not reached is rerun once with a doubled window and listed. The arc deck takes its window end as a field (``span``), so a supply's circuit carries its own.
     - The window is built: each release supply is sized at its slowest corner (``ivshift/release.py``, ``size_supply``; ``tests/test_release.py`` for each decision of a sizing round in both orders), and the release run sized 1.20 V at 72 ns, 0.90 V at 190 ns and 0.55 V at 9.7 us (doc/results.md, Release grid). The rerun with a doubled window is not built: a run that does not settle inside its supply's window still stops its corner. Pending key ``design:corners:grid``.
   * - T5 CI on 2 cores did not add up
     - At 0.62 to 0.76 of the cost the three kit corners take 32 to 36 minutes on 2 cores, and an aged corner, ring inversions and the inversion check bring CI past the 45 planned.
     - medium
     - Each CI item has a measured line in core-seconds; the aged CI sample is a subset of cells; the 0.01 s period runs outside CI.
     - ``make test`` prints each item's wall-clock and CPU seconds, and doc/results.md (CI, from ``python -m ivshift report --ci``) gives them for a clean clone of aa29ff8 on 2 cores: 2452 s in all, ``make sample`` 2945 core-seconds of it, up from 1904 s and 2023 core-seconds at 742edd9 because the ss and ff grids grew with the cell-centre checks (C1). Ring cases and the inversion check are not built yet, so their lines come with them (pending keys ``design:rings`` and ``design:inversion``).
   * - T6 A common step count does not make the step error common
     - At 1.20 V a step error that differs by 0.17% between the ends of the temperature range moves a fitted delay minimum by 5 C.
     - medium
     - At supplies where the reference-point delay moves by less than 2% over temperature, the reference point's runs are held within 0.02% of a 1 ps run at every temperature, in the libraries and in the sweep.
     - Each inversion run compares the libraries and the sweep with 1 ps runs at the six library temperatures, and holds edges that move by less than 2% to 0.02% (``tests/test_inversion.py::test_flat_edges_held_to_the_1ps_run``). Once a supply's two fresh extremes have run, every cell with a default-arc edge that moves by less than 2% between them has its reference point run again at 60,000 steps with ``trtol=1`` in each fresh library (``ivshift/char/held.py``; ``tests/test_held.py``, with the ``held_at_plan_steps`` fault). At 1.20 V that holds all six cells, and ``sg13g2_inv_1``'s libraries then lie within 0.0003% of the 1 ps runs and place the rise maximum at 42.81 C and the fall minimum at 25.25 C, against the sweep's 42.82 and 25.34 C, where the libraries at 25 steps had put the maximum 7.5 C off (``make inversion-ci``, which CI runs, here at ec59a39 with the case plans that cba1a67 commits).

Review of the committed samples
-------------------------------

These cases were found by running the committed kit-corner samples at 81a298c as a user would, and by a probe of their tables at points that refinement had not checked.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1 Pin capacitance counted the receiver's charge after the edge
     - Every input capacitance of the tt sample lay 13 to 32% above the kit's (``sg13g2_inv_1`` A 3.749 against 2.867 fF), because it was the charge over a whole swing, and all 48 timed paths read high, the worst +8.61% (compare4, a[3] to gt rising) against the bound of 10%.
     - medium
     - The capacitance is the charge that the input source delivers from the start of its ramp until the input reaches its rail, at 0.0576 ns, the middle of the shipped index's first interval, into 1 fF. Every path is also timed on a copy of its library with the whole-swing charge, so that the choice stays visible.
     - doc/results.md, Timed paths, from the path run at fc9054b: the worst errors are +4.95% (tt), -3.32% (ss), +5.95% (ff), +4.75% and +4.87% (tt at 1 and 10 years), against +8.56%, +8.02%, +7.99%, +8.51% and +8.86% with the whole-swing charge. ``tests/test_measure.py::test_capacitance_against_second_simulation`` holds both measures to a batch deck within 1%. ``tests/test_capacitance.py::test_fixed_capacitor_gives_the_driver_delay`` shows the limit of one capacitance (the driver 11.5% and 10.6% slow into it, its slew within 1.3%), listed on ``signoff/pending`` as ``test:capacitance:sg13g2_inv_1/A/driver_cell_rise`` and ``driver_cell_fall``.
   * - C1 Refinement checked axis midpoints only
     - At cell centres (midway in slew and load) of the 17 ``when`` arcs of ``sg13g2_a221oi_1`` at tt, three C1 ``cell_fall`` centres missed the refinement bound, the worst -3.24% (-5.72 ps) at 1.8852 ns and 0.0024 pF, and signoff's between point on ss ``sg13g2_a221oi_1`` C1 rise (0.9519 ns, 9.4 fF) read +4.98% against 5%.
     - medium
     - At the grid's extreme temperatures (-40 and 125 C), where the release refines its grids, refinement checks the centre of every cell of every delay and slew table. A centre that misses adds the midpoint of the axis whose edge midpoints in that cell miss more, which turns the centre into a midpoint check, and of both axes when neither does.
     - ``tests/test_grid.py`` (a table that is bilinear on every grid line gains both midpoints only with centre checks; a bow along one axis sends the centre's miss to that axis alone, in both orders; a centre just inside and just past the bound). The refined ss and ff corners at 3c6f1d0 grew from 12x10 to 16x10 and from 10x10 to 12x11 (lib/*.plan.toml), and the worst delay or slew error that signoff found at ss is now -1.88% (doc/results.md). The larger grids raise the release projection from 7.9 to 10.5 hours on 8 cores (B1).

Review of the release over several machines
--------------------------------------------

The fourth review added the results page written by each subject and the release over a batch scheduler. One reviewer who had no part in them read the requirements, the plan and the code, and reported these faults by reading.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1 Submitted corners found no plan
     - Every job ran ``lib --corner NAME --plan lib``, which reads one corner's committed plan, so 160 of 165 release corners would stop before their first run, and the job's command dropped ``--stress-vdd``, ``--stress-temp`` and ``--root``.
     - high
     - Each supply's chain writes one supply plan that every corner of the supply, of every age, reads, and each job's command is the one that ``make release`` runs for its step, built from the release's own arguments (``release --chain SUPPLY`` or ``release --corner NAME`` with ``--root``, ``--stress-vdd``, ``--stress-temp``, ``--name``, ``--plan``, ``--cell`` and ``--pending``).
     - ``tests/test_cluster.py::test_step_command_carries_the_release_arguments``; ``tests/test_submit_slurm.py::test_release_through_slurm`` (the step commands that ``release`` prints equal the commands of the submitted jobs, and the 25 C corners fresh and at 1 year read one plan).
   * - U2 The supply plan was sized from fresh corners
     - At tt 1.20 V 25 C the fresh index ends at 4.5 ns while the 10-year corner needs 5.4 ns and three more loads, and a resubmission cannot repair a plan that every corner shares.
     - high
     - The chain sizes the index, window and step counts at the slowest corner (10 years at the slower extreme temperature) with the gate shifts of both ages, and the plan records the corner that set the index.
     - The sizing of every supply run (doc/results.md, Release grid: the index and window of each supply and the corner that set them); the output-transition check of the Liberty writer on every library (``tests/test_liberty.py``).
   * - U3 Jobs ignored the cores they were given
     - submitit's local executor starts every job at once and each ``lib`` took ``os.cpu_count()`` workers, 128 workers on 8 cores, and the scheduler's default time limit ends each job long before it finishes.
     - high
     - Every command takes its default worker count from ``SLURM_CPUS_PER_TASK``, else the process's CPU affinity. A job asks for its cores, 2 GB a worker and one more, and twice the time of the dearest measured job of its kind on those cores (``ivshift/cluster.py``). ``--submit`` refuses in one line without Slurm.
     - ``tests/test_cli.py::test_worker_count_comes_from_the_allocation``, ``test_garbled_allocation_stops_with_one_line`` and ``test_two_cores_run_two_workers`` (three corners pinned to 2 cores run the workers w00 and w01 only); ``tests/test_cluster.py::test_resources_by_hand`` and ``test_submit_without_slurm_refuses_in_one_line``.
   * - U4 A second submission ran live corners twice
     - After a node failure a second ``release --submit`` rewrote the plan while queued jobs read it and sent all 16 corners of a supply again, and two jobs of one corner appended to one journal.
     - high
     - A supply plan is written once under the hash of its inputs and never replaced. Each step has a lock file, created exclusively and holding host, process and job, and a record once it is done; a submission sends only the steps that are neither done nor held by a job that can still run, and it appends what it sent to ``ROOT/submit/submissions.jsonl``.
     - ``tests/test_cluster.py`` (the lock in both hands, a dead process's lock cleared, a plan written once, a step done only with the same arguments and sources, a lock counted only while its job can run); ``tests/test_submit_slurm.py`` (a third submission sends nothing).
   * - U5 Half of the release stayed on the submitting machine
     - Step probes and refinement are 46% of the release's cost, 3.6 h on one 8-core machine whatever the number of nodes.
     - medium
     - Each supply's sizing and refinement is a job of its own, the chain, and the supply's corners wait on it through an ``afterok`` dependency, so the wall time is the longest supply chain.
     - ``tests/test_submit_slurm.py`` (the corners sent behind their chain's job); the longest chain on 8-core nodes in doc/results.md, Release grid.
   * - U6 (minor) Concurrent jobs shared run folders
     - Every process numbered its workers from ``w00``, so two jobs rewrote one ``.spiceinit`` and one arc deck.
     - low
     - A job's workers run in ``ROOT/run/<step>/wNN/``, a release on one machine in ``ROOT/run/release-<pid>/``, and files are written through a rename to a name that carries the host and the process.
     - ``tests/test_submit_slurm.py`` (each job's workers ran under ``ROOT/run/<step>/``); ``tests/test_cluster.py::test_write_once_never_replaces``.
   * - U7 (minor) A kill during a write blocked the resume
     - A cut ``<cell>.json`` stopped the next run with a JSON error naming no file, and the entry after a cut journal line was appended onto it and lost.
     - low
     - Records, plans, journals and libraries are written through a temporary file and a rename; a record that cannot be read counts as absent with a line naming it; a journal that does not end in a newline gets one before the next entry.
     - ``tests/test_interrupt.py::test_cut_record_counts_as_absent`` and ``test_cut_journal_line_keeps_the_next_entry``.
   * - U8 (minor) No section said which corners were simulated
     - With sections written by each subject, the required statements (the 90 nm caveat and the corners actually simulated) belonged to none.
     - low
     - Each section writer returns its text and the corners it simulated, and the results page opens with the RD model's caveat and the combined list, naming the release corners not run.
     - Every section of doc/results.md ends with the corners that its runs simulated, and ``ivshift/report.py`` writes the page's opening from them each time it writes a section: the RD model's caveat, every corner simulated, and the release corners that no section simulated, supply by supply. A missing section, or one with no list or two, stops the report (``tests/test_report.py::test_opening_stops_on_a_missing_section_or_list``, ``test_replaced_section_needs_its_list`` and ``test_opening_names_the_caveat_every_corner_and_the_release_corners_not_run``).

Review of the low-supply release
--------------------------------

One reviewer who had no part in the revision read the requirements, the plan, the pending list with the release runs of c00253c and signoff's help, and reported these faults by reading.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1 Aged and warm corners held slew intervals that no refinement checked
     - Refinement ran at the fresh extreme corners, each checking only the slews of its own reach (31.76 ns at 0.55 V 125 C), while the -40 C 10-year corner reaches about 690 ns. At c00253c such an interval missed by -9.0% (``sg13g2_a221oi_1`` A1 rise at 131 ns, 2.05 fF, 125 C).
     - high
     - Refinement also runs at the sizing corner (10 years at the extreme temperature whose output transition set the index). A reused corner runs the midpoint checks of the slew intervals that it keeps past the reach refined on its side of the temperature range, and is refined on its own where one misses.
     - ``tests/test_release.py::test_reused_corner_checks_the_intervals_past_the_reach_refined_on_its_side`` and ``tests/test_grid.py::test_a_reused_corner_checks_the_intervals_past_the_reach_refined_on_its_side`` (which intervals), ``test_a_past_reach_miss_names_its_cell_and_interval`` (a miss), ``tests/test_release.py::test_union_of_each_cells_refined_grids`` (the reach checked on each side); the 0.55 V run (doc/results.md, Release grid, tt_0p55V).
   * - V2 A 'tool:' row for capacitance could never close
     - At 0.55 V the project's capacitance lies 1.54 to 1.69 times below signoff's whole-swing charge by its definition.
     - medium
     - As the review asked, every corner's run measures the charge to the input's threshold at the corner's FO4 transition beside the other two definitions, and the timed paths choose: at the kit, aged and 25 C corners of 0.90 and 0.55 V the whole-swing charge has the smallest worst path error (8.89% against 19.96% and 17.37%), so the libraries carry it. That is signoff's own definition, so no configuration declares ``differs``: signoff compares capacitance at every corner, and the 0.55 V run passes it within 0.1%. The fixed-capacitor second simulations at 1.20, 0.90 and 0.55 V run beside it as the project's own check, and their misses stand on ``signoff/pending``.
     - ``tests/test_path_logic.py`` (the choice over every corner, in both orders, and an optimistic path counted by its size); ``tests/test_capacitance.py`` (the fixed capacitor against the real receiver at four corners; the FO4 transition against a batch deck); ``tests/test_measure.py`` (each definition against a batch deck) with the ``capacitance_whole_swing``, ``midpoint_past_threshold`` and ``swing_at_ramp_end`` faults; doc/user-guide.md, Pin capacitance.
   * - V3 A failed chain job stranded its supply on Slurm
     - A failed sizing job leaves its 18 dependents waiting on a dependency that cannot be met.
     - medium
     - Dependents submitted to be killed on an invalid dependency, and a resubmission that sends the whole chain behind a failed job.
     - ``tests/test_submit_slurm.py::test_release_through_slurm``: a chain job that exits non-zero takes its two corners with it, and a second submission sends the chain again with both corners behind the new job.
   * - V4 Leave-out rows outlived their cause
     - A listed part is never written, so nothing runs it again and its row's figure can name netlists that no longer exist.
     - medium
     - ``lib`` and ``release`` read the leave-out rows of ``signoff/pending`` before any run, leave the listed cells, arcs and corners out of the written library, write them into a companion library under ``ROOT/companion/`` that is never released, run ``signoff run --only arcs`` on it, write each row's figure again, and fail on a row whose part now passes.
     - ``tests/test_leaveout.py``: a listed cell, arc and corner absent from the written library (a listed corner writes none); a library that holds a listed part fails; a row naming an unknown cell, arc, table or corner, or with no figure, fails; a listed part that passes fails the build; a missing pending list or report fails; ``test_listed_corner_judged_by_signoff`` runs the real ``signoff run --only arcs``. ``tests/test_cli.py::test_missing_pending_list_stops_the_build_before_any_run``.
   * - V5 The output-transition check became per cell
     - With per-cell grids a cell's index could end at that cell's own reach while another cell drives a longer transition.
     - minor
     - Every cell's index ends at the first slew of its grid at or past the larger of the corner's reach and the largest output transition of any cell; the Liberty writer compares every cell's last slew with the largest output transition of any cell, and ``default_max_transition`` states the shortest index end.
     - ``tests/test_grid.py::test_every_cell_holds_the_largest_transition_of_any`` (a transition of 2.508 ns against a 2.5074 ns index end, the case that review found with ``sg13g2_xnor2_1`` run alone), ``tests/test_liberty.py::test_transition_past_another_cells_index_fails`` and ``test_default_max_transition_is_the_shortest_index_end``, each in both orders.
   * - V6 The polarity fault compared two slews
     - The fresh tt 1.20 V index ends near 4.5 ns and the 10-year one near 5.4 ns, so a 10-year cell_rise at its own largest slew is larger from the slower input alone.
     - minor
     - ``python3 -m ivshift polarity`` runs fresh and 10 years at the same points: the reference point and the fresh plan's last slew of ``sg13g2_inv_1`` (4.5 ns) into 0.039 pF.
     - ``make polarity`` in CI, and the ``offset_polarity`` ``[[fault]]`` entry of ``signoff/ivshift.toml``.
   * - V7 The sizing corner may not be the slowest
     - It is chosen by rule at an extreme temperature, while ``sg13g2_inv_1``'s cell_rise peaks near 42 C at 1.20 V, so an intermediate corner's reach could pass the last index value.
     - minor
     - The sized index ends one step of its last interval past the sizing corner's reach, and a reused corner whose reach passes it stops with a line that names it and says to size the supply again.
     - ``tests/test_release.py::test_reused_corner_whose_reach_passes_the_sized_index_fails`` and ``tests/test_grid.py::test_a_reach_past_the_sized_index_fails_naming_the_corner``; ``test_corners_own_plan_extends_its_index_to_the_reach`` for a kit corner's own plan. The 0.55 V sizing ends its index at 1400 ns, one step past the reach of 685.9 ns.
