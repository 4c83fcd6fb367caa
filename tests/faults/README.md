# Planted faults

Each file here plants a deliberate test bug in a copy of the project for a `[[fault]]` entry of `signoff/ivshift.toml`, and its first lines say so. A `.patch` file changes the product's source. `slow_arc.py` changes a built library instead: it scales the delay tables of one arc by 1.15, and tests/test_paths_spice.py applies it to a copy of a committed library too. `duty_complement.patch` sums the probabilities of the states in which a PMOS is not stressed, so each duty α becomes 1 − α. A duty of 0.5 is unchanged by it, so its entry runs the test of tests/test_stress.py whose workload gives sg13g2_inv_1 a duty of 0.9. `arrhenius_celsius.patch` feeds the Arrhenius term of the RD model the temperature in Celsius, and the hand calculation of tests/test_rd.py at 125 C must fail. `offset_polarity.patch` writes every PMOS gate-offset source with its nodes swapped, so an aged PMOS is stronger than a fresh one, and `python -m ivshift polarity` must fail on the output-rising delay of sg13g2_inv_1 at 10 years. `capacitance_whole_swing.patch` ends the charge of the transition definition of the pin capacitance at the settled end of the swing instead of the end of the input's ramp, and the second simulation of tests/test_measure.py must fail on `rise_transition`. `midpoint_past_threshold.patch` ends the charge of the midpoint definition at the end of the input's ramp instead of its threshold crossing, and the same second simulation must fail on `rise_midpoint`. `swing_at_ramp_end.patch` ends the charge of the whole-swing definition, the one the libraries are written with, at the end of the input's ramp, and the same second simulation must fail on `rise_swing`. `centres_off.patch` turns off the cell-centre checks of refinement, and tests/test_grid.py must fail at the extreme-temperature corners. `held_at_plan_steps.patch` runs the held reference point at the record's own step count instead of the step probes' reference count, and the second run of tests/test_held.py must fail. The faults of the design whose parts are not built yet stand on `signoff/pending`.
