* ivshift arc: {cell} at {process} {vdd} V, one edge on the switching input from its operating point
.lib {models}/cornerMOSlv.lib {process}
.include {netlist}

* The default charge tolerance (1e-14 C) exceeds a femtofarad node's whole swing, so the
* step on a sharp output edge is left to the step cap; these keep truncation error in control.
* trtol is ngspice's own 7 unless the step probes found 1 cheaper for the cell at this supply:
* there truncation control, not the step cap, places the points on an edge that is short
* against the window (ivshift/char/corner.py, choose_steps).
.options reltol=1e-5 chgtol=1e-18 trtol={trtol}

* One circuit serves every point, temperature and age of this cell, process and supply. A point
* is set by alter on the load, the ramp and the input sources, the age by alter on every gate
* offset source, so every value below is a placeholder except the supply, the thresholds and
* the window, which are written in.
VDD vdd 0 {vdd}
VSS vss 0 0
VSW sw 0 pwl(0 0 {t1} 0 {t1_ramp} {vdd})
{input_sources}
X1 {ports} {cell}
* The load hangs from a 0 V source, so the charge it receives is integrated over the same
* time points as the supply's and subtracted in the same rule (ivshift/char/measure.py, energy).
VLOAD {output} load 0
CLOAD load 0 1e-15

* Supply and load charge integrated onto 1 pF capacitors, so that truncation control holds the
* charge as it holds every node voltage. Each source is zero until the ramp starts, so at the
* operating point the capacitor holds 0 V and at the end of the run only the run's own charge.
BQDD 0 qdd i='i(VDD)*u(time-{t1})'
CQDD qdd 0 1e-12
RQDD qdd 0 1e12
BQLOAD 0 qload i='i(VLOAD)*u(time-{t1})'
CQLOAD qload 0 1e-12
RQLOAD qload 0 1e12

* delay_<input edge>_<output edge>: the switching node sw rises on both input edges; a falling
* pin is the supply less sw, so its threshold is met where sw reaches the supply less it.
* The output is taken at its last crossing of each level. A fast input couples into a small load
* ahead of the edge: at tt 0.55 V -40 C, sg13g2_xnor2_1 B (A=1) at 53 ps into 1 fF lifts its output
* to 20% of the supply and back before it rises, and a first crossing there would start the slew
* at that bump, 3.07 ns against 0.62 ns, turning on whether the bump just reaches the level.
.meas tran delay_rise_rise trig v(sw) val={in_rise} rise=1 targ v({output}) val={out_rise} cross=last
.meas tran delay_rise_fall trig v(sw) val={in_rise} rise=1 targ v({output}) val={out_fall} cross=last
.meas tran delay_fall_rise trig v(sw) val={in_fall} rise=1 targ v({output}) val={out_rise} cross=last
.meas tran delay_fall_fall trig v(sw) val={in_fall} rise=1 targ v({output}) val={out_fall} cross=last
.meas tran slew1 trig v({output}) val={slew_low} cross=last targ v({output}) val={slew_high} cross=last
.meas tran charge1 integ i(VDD) from={t1} to={tend}
.meas tran chargeload integ i(VLOAD) from={t1} to={tend}
.meas tran qdd1 find v(qdd) at={tend}
.meas tran qload1 find v(qload) at={tend}
.meas tran idle0 find i(VDD) at={t1}
.meas tran level0 find v({output}) at={t1}
.meas tran level1 find v({output}) at={tend}
.end
