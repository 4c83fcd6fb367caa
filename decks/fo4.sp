* ivshift FO4 transition: {cell} driving four {cell} at {corner}, the edge that a typical driver gives
* A shaping stage gives the stage under test a real edge: it drives the stage under test and three
* more inputs, as the stage under test drives four. The last four inputs drive nothing.
.lib {models}/cornerMOSlv.lib {process}
.include {netlist}

* as the capacitance deck: the default charge tolerance exceeds a femtofarad node's whole swing
.options reltol=1e-5 chgtol=1e-18

.param vdd={vdd} ramp=1e-10 t1=2e-11 t2=1e-9 tend=2e-9

VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)
{instances}

* the input rises at t1, so the stage under test's output y rises first and falls after t2
.meas tran fo4_rise trig v(y) val={slew_low} rise=1 targ v(y) val={slew_high} rise=1
.meas tran fo4_fall trig v(y) val={slew_high} fall=1 targ v(y) val={slew_low} fall=1
.meas tran level1 find v(y) at='t2'
.meas tran level2 find v(y) at='tend'
.end
