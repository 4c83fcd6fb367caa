# Timing scripts

This folder holds the OpenSTA scripts and the Yosys mapping script of the flow. Mapping and timed paths are not built yet, and stand on `signoff/pending` as `design:mapping` and `design:paths`.
