# Planted faults

Each file here is a patch that a `[[fault]]` entry of `signoff/ivshift.toml` applies to a copy of the project. Its first lines say it is a deliberate test bug. The three faults of the design stand on `signoff/pending` until their parts are built.
