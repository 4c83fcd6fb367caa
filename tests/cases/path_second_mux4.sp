* second simulation: mux4 path s[0] to y at tt 1.20 V 25 C, input ramp 0.174 ns, 0.039 pF on y
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25 reltol=1e-5 chgtol=1e-18

* side inputs d[0] = 1, d[1] = d[2] = d[3] = 0, s[1] = 0
vdd vdd 0 1.2
vd0 d0 0 1.2
vlow low 0 0

* copy f: s[0] falls at 1 ns, so y rises
vsf sf 0 pwl(0 1.2 1n 1.2 1.29n 0)
xf4 nf0 d0 low sf vdd 0 sg13g2_mux2_1
xf5 nf1 low low sf vdd 0 sg13g2_mux2_1
xf2 yf nf0 nf1 low vdd 0 sg13g2_mux2_1
cyf yf 0 39f

* copy r: s[0] rises at 1 ns, so y falls
vsr sr 0 pwl(0 0 1n 0 1.29n 1.2)
xr4 nr0 d0 low sr vdd 0 sg13g2_mux2_1
xr5 nr1 low low sr vdd 0 sg13g2_mux2_1
xr2 yr nr0 nr1 low vdd 0 sg13g2_mux2_1
cyr yr 0 39f

.tran 0.5p 6n 0 0.5p
.meas tran rise_delay trig v(sf) val=0.6 fall=1 targ v(yf) val=0.6 rise=1
.meas tran fall_delay trig v(sr) val=0.6 rise=1 targ v(yr) val=0.6 fall=1
.meas tran rise_level find v(yf) at=6n
.meas tran fall_level find v(yr) at=6n
.end
