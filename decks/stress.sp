* ivshift stress: {cell} at {process}, {vdd} V, operating point of the static input state from the level parameters
.lib {models}/cornerMOSlv.lib {process}
.include {netlist}

.param vdd={vdd}
{level_params}

VDD vdd 0 {{vdd}}
VSS vss 0 0
VSW sw 0 0
{input_sources}
X1 {ports} {cell}

.save v({output})
{saves}
.end
