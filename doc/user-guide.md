# ivshift user guide

ivshift writes NLDM Liberty for six IHP SG13G2 cells, fresh and after NBTI ageing, over supply and temperature. The README tells how to build the libraries, read them into OpenSTA and map a design onto them with Yosys, and which parts are not built yet; doc/results.md gives every measured figure with the run that made it. This guide says what a number in the libraries means where a user has to choose how to use it.

## Pin capacitance
