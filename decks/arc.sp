* ivshift arc: {cell} at {corner}, one rising and one falling edge on the switching input
.lib {models}/cornerMOSlv.lib {process}
.include {netlist}

.param vdd={vdd} ramp=1e-10 cload=1e-15 t1=2e-11 t2=1e-9 tend=2e-9
.param in_rise={input_rise} in_fall={input_fall} out1=0.5 out2=0.5 slew_low={slew_low} slew_high={slew_high}
{level_params}

VDD vdd 0 {{vdd}}
VSS vss 0 0
VSW sw 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)
{input_sources}
X1 {ports} {cell}
CLOAD {output} 0 {{cload}}

.meas tran delay1 trig v(sw) val='vdd*in_rise' rise=1 targ v({output}) val='vdd*out1' cross=1 td='t1'
.meas tran delay2 trig v(sw) val='vdd*in_fall' fall=1 targ v({output}) val='vdd*out2' cross=1 td='t2'
.meas tran slew1 trig v({output}) val='vdd*slew_low' cross=1 td='t1' targ v({output}) val='vdd*slew_high' cross=1 td='t1'
.meas tran slew2 trig v({output}) val='vdd*slew_low' cross=1 td='t2' targ v({output}) val='vdd*slew_high' cross=1 td='t2'
.meas tran charge1 integ i(VDD) from='t1' to='t2'
.meas tran charge2 integ i(VDD) from='t2' to='tend'
.meas tran idle1 find i(VDD) at='t2'
.meas tran idle2 find i(VDD) at='tend'
.meas tran level0 find v({output}) at='t1'
.meas tran level1 find v({output}) at='t2'
.meas tran level2 find v({output}) at='tend'
.end
