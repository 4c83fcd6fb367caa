* ivshift arc: {cell} at {corner}, one edge on the switching input from its operating point
.lib {models}/cornerMOSlv.lib {process}
.include {netlist}

* The default charge tolerance (1e-14 C) exceeds a femtofarad node's whole swing, so the
* step on a sharp output edge is left to the step cap; these keep truncation error in control.
.options reltol=1e-5 chgtol=1e-18

.param vdd={vdd} ramp=1e-10 cload=1e-15 t1=2e-11 tend=2e-9
.param in1=0.5 out1=0.5 slew_low={slew_low} slew_high={slew_high}
{level_params}

VDD vdd 0 {{vdd}}
VSS vss 0 0
VSW sw 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}})
{input_sources}
X1 {ports} {cell}
* The load hangs from a 0 V source, so the charge it receives is integrated over the same
* time points as the supply's and subtracted in the same rule (ivshift/char/measure.py, energy).
VLOAD {output} load 0
CLOAD load 0 {{cload}}

.meas tran delay1 trig v(sw) val='vdd*in1' rise=1 targ v({output}) val='vdd*out1' cross=1 td='t1'
.meas tran slew1 trig v({output}) val='vdd*slew_low' cross=1 td='t1' targ v({output}) val='vdd*slew_high' cross=1 td='t1'
.meas tran charge1 integ i(VDD) from='t1' to='tend'
.meas tran chargeload integ i(VLOAD) from='t1' to='tend'
.meas tran idle0 find i(VDD) at='t1'
.meas tran level0 find v({output}) at='t1'
.meas tran level1 find v({output}) at='tend'
.end
