* settled second simulation: sg13g2_nand2_2 input B with A high at tt 1.20 V 25 C, internal energy of both output edges
* at the four corners of the tt plan's power table and at its centre (slew index 6, load index 6).
* Each edge is its own copy of the cell with its own supply, starting from the operating point of
* the state before it. The input ramp is the slew over 0.6 (the kit's 20% to 80% thresholds) and
* starts at 1 ns; the step is 1 ps and the run lasts 60 ns, so that every output settles.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25

vheld held 0 1.2

* p1: slew 0.0186 ns (ramp 0.031 ns), load 0.001 pF, output rises
vr1 sr1 0 1.2
vinr1 ar1 0 pwl(0 1.2 1n 1.2 1.031n 0)
xr1 yr1 held ar1 sr1 0 sg13g2_nand2_2
clr1 yr1 0 1f

* p1: slew 0.0186 ns (ramp 0.031 ns), load 0.001 pF, output falls
vf1 sf1 0 1.2
vinf1 af1 0 pwl(0 0 1n 0 1.031n 1.2)
xf1 yf1 held af1 sf1 0 sg13g2_nand2_2
clf1 yf1 0 1f

* p2: slew 0.0186 ns (ramp 0.031 ns), load 0.3 pF, output rises
vr2 sr2 0 1.2
vinr2 ar2 0 pwl(0 1.2 1n 1.2 1.031n 0)
xr2 yr2 held ar2 sr2 0 sg13g2_nand2_2
clr2 yr2 0 300f

* p2: slew 0.0186 ns (ramp 0.031 ns), load 0.3 pF, output falls
vf2 sf2 0 1.2
vinf2 af2 0 pwl(0 0 1n 0 1.031n 1.2)
xf2 yf2 held af2 sf2 0 sg13g2_nand2_2
clf2 yf2 0 300f

* p3: slew 4.5 ns (ramp 7.5 ns), load 0.001 pF, output rises
vr3 sr3 0 1.2
vinr3 ar3 0 pwl(0 1.2 1n 1.2 8.5n 0)
xr3 yr3 held ar3 sr3 0 sg13g2_nand2_2
clr3 yr3 0 1f

* p3: slew 4.5 ns (ramp 7.5 ns), load 0.001 pF, output falls
vf3 sf3 0 1.2
vinf3 af3 0 pwl(0 0 1n 0 8.5n 1.2)
xf3 yf3 held af3 sf3 0 sg13g2_nand2_2
clf3 yf3 0 1f

* p4: slew 4.5 ns (ramp 7.5 ns), load 0.3 pF, output rises
vr4 sr4 0 1.2
vinr4 ar4 0 pwl(0 1.2 1n 1.2 8.5n 0)
xr4 yr4 held ar4 sr4 0 sg13g2_nand2_2
clr4 yr4 0 300f

* p4: slew 4.5 ns (ramp 7.5 ns), load 0.3 pF, output falls
vf4 sf4 0 1.2
vinf4 af4 0 pwl(0 0 1n 0 8.5n 1.2)
xf4 yf4 held af4 sf4 0 sg13g2_nand2_2
clf4 yf4 0 300f

* p5: slew 0.3294 ns (ramp 0.549 ns), load 0.039 pF, output rises
vr5 sr5 0 1.2
vinr5 ar5 0 pwl(0 1.2 1n 1.2 1.549n 0)
xr5 yr5 held ar5 sr5 0 sg13g2_nand2_2
clr5 yr5 0 39f

* p5: slew 0.3294 ns (ramp 0.549 ns), load 0.039 pF, output falls
vf5 sf5 0 1.2
vinf5 af5 0 pwl(0 0 1n 0 1.549n 1.2)
xf5 yf5 held af5 sf5 0 sg13g2_nand2_2
clf5 yf5 0 39f

.tran 1p 61n 0 1p
.meas tran q_r1 integ i(vr1) from=1n to=61n
.meas tran idle_r1 find i(vr1) at=60n
.meas tran start_r1 find v(yr1) at=1n
.meas tran end_r1 find v(yr1) at=60n
.meas tran q_f1 integ i(vf1) from=1n to=61n
.meas tran idle_f1 find i(vf1) at=60n
.meas tran start_f1 find v(yf1) at=1n
.meas tran end_f1 find v(yf1) at=60n
.meas tran q_r2 integ i(vr2) from=1n to=61n
.meas tran idle_r2 find i(vr2) at=60n
.meas tran start_r2 find v(yr2) at=1n
.meas tran end_r2 find v(yr2) at=60n
.meas tran q_f2 integ i(vf2) from=1n to=61n
.meas tran idle_f2 find i(vf2) at=60n
.meas tran start_f2 find v(yf2) at=1n
.meas tran end_f2 find v(yf2) at=60n
.meas tran q_r3 integ i(vr3) from=1n to=61n
.meas tran idle_r3 find i(vr3) at=60n
.meas tran start_r3 find v(yr3) at=1n
.meas tran end_r3 find v(yr3) at=60n
.meas tran q_f3 integ i(vf3) from=1n to=61n
.meas tran idle_f3 find i(vf3) at=60n
.meas tran start_f3 find v(yf3) at=1n
.meas tran end_f3 find v(yf3) at=60n
.meas tran q_r4 integ i(vr4) from=1n to=61n
.meas tran idle_r4 find i(vr4) at=60n
.meas tran start_r4 find v(yr4) at=1n
.meas tran end_r4 find v(yr4) at=60n
.meas tran q_f4 integ i(vf4) from=1n to=61n
.meas tran idle_f4 find i(vf4) at=60n
.meas tran start_f4 find v(yf4) at=1n
.meas tran end_f4 find v(yf4) at=60n
.meas tran q_r5 integ i(vr5) from=1n to=61n
.meas tran idle_r5 find i(vr5) at=60n
.meas tran start_r5 find v(yr5) at=1n
.meas tran end_r5 find v(yr5) at=60n
.meas tran q_f5 integ i(vf5) from=1n to=61n
.meas tran idle_f5 find i(vf5) at=60n
.meas tran start_f5 find v(yf5) at=1n
.meas tran end_f5 find v(yf5) at=60n
.end
