* ivshift input capacitance: {cell} at {corner}, charge drawn from each input source over its own transition,
* up to its threshold crossing, and over the whole swing; the rising and the falling ramp each have their own length
.lib {models}/cornerMOSlv.lib {process}
.include {netlist}

* The default charge tolerance (1e-14 C) exceeds a femtofarad node's whole swing, so the
* step on a sharp output edge is left to the step cap; these keep truncation error in control.
.options reltol=1e-5 chgtol=1e-18

.param vdd={vdd} ramp_rise=1e-10 ramp_fall=1e-10 cload=1e-15 t1=2e-11 t2=1e-9 tend=2e-9
{level_params}

VDD vdd 0 {{vdd}}
VSS vss 0 0
VSW sw 0 pwl(0 0 {{t1}} 0 {{t1+ramp_rise}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp_fall}} 0)
{input_sources}
X1 {ports} {cell}
CLOAD {output} 0 {{cload}}

{charge_measures}
.meas tran level1 find v(sw) at='t2'
.meas tran level2 find v(sw) at='tend'
.end
