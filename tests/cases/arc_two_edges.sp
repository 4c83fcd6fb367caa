* second edge: {cell} at {corner}, the switching input toggles and returns after a settling time
.lib {models}/cornerMOSlv.lib {process}
.include {netlist}
.options reltol=1e-5 chgtol=1e-18

.param vdd={vdd} ramp=1e-10 cload=1e-15 t1=2e-11 t2=1e-9 tend=2e-9
.param in2=0.5 out2=0.5 slew_low={slew_low} slew_high={slew_high}
{level_params}

VDD vdd 0 {{vdd}}
VSS vss 0 0
VSW sw 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)
{input_sources}
X1 {ports} {cell}
CLOAD {output} 0 {{cload}}

.meas tran delay2 trig v(sw) val='vdd*in2' fall=1 targ v({output}) val='vdd*out2' cross=1 td='t2'
.meas tran slew2 trig v({output}) val='vdd*slew_low' cross=1 td='t2' targ v({output}) val='vdd*slew_high' cross=1 td='t2'
.meas tran level2 find v({output}) at='tend'
.end
