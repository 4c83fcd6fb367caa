# Planted faults

Each file here plants a deliberate test bug in a copy of the project for a `[[fault]]` entry of `signoff/ivshift.toml`, and its first lines say so. A `.patch` file changes the product's source. `slow_arc.py` changes a built library instead: it scales the delay tables of one arc by 1.15, and tests/test_paths_spice.py applies it to a copy of a committed library too. The faults of the design whose parts are not built yet stand on `signoff/pending`.
