* ivshift path: {design} at {corner}, {start} {start_edge} to {end} {end_edge}
.lib {models}/cornerMOSlv.lib {process}
{includes}

* the same tolerances as decks/arc.sp
.options reltol=1e-5 chgtol=1e-18
.temp {temperature}

.param vdd={vdd} ramp={ramp} t1={t1} tend={tend} cload={cload}

VDD vdd 0 {{vdd}}
VSS vss 0 0
VSTART {start_node} 0 pwl(0 {{{level0}}} {{t1}} {{{level0}}} {{t1+ramp}} {{{level1}}})
{holds}

{instances}

{loads}

.meas tran delay trig v({start_node}) val='vdd*{in_threshold}' {start_edge}=1 targ v({end_node}) val='vdd*{out_threshold}' {end_edge}=last
{levels}
.end
