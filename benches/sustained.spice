* Sustained photon train bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* Place the photons
* A calibration photon at 10 ns, a train of 20 photons at the spacing that
* the dead-time row allows from t0, then six pairs from u1 whose second photon
* lands between the anode's restore and BUSY's fall. The calibration run ends
* before the train, so the second photons' first places, inside their pairs,
* reach no run before the calibration has moved them.
.param spacing=10n t0=50n u1=270n pair=40n
.param d1=10n d2=10n d3=10n d4=10n d5=10n d6=10n

* Place the sweeps of second photons
* Pairs from w0, sweep_pair apart, whose second photon comes s0 plus
* sweep_step per pair after the first. The first sweep runs 26 pairs in 20 ps
* steps from 0.45 ns before to 0.05 ns after DET's fall in RCH of an event on
* an idle pixel. The second runs the first 15 pairs, 20 ns apart, in 10 ps
* steps from 40 ps before to 100 ps after the anode's restore in the
* calibration, where a photon held in Mr until RCH ends is held longest; those
* before the restore are not held. The restore of the sweep's own events
* comes up to 20 ps earlier than the calibration's. Each sweep's run sets s0,
* sweep_step and sweep_pair from the calibration, and starts its pairs at
* sweep_w0. A second source in series adds the sweeps to the photon line, and
* a load gives its node a place in the circuit. The sweeps start after the
* train run ends, and their runs move the train out of their way.
.param w0=10u sweep_w0=50n sweep_pair=25n sweep_step=20p s0=6n
.csparam supply={vdd}
.csparam excess={vex}
.csparam spacing={spacing}
.csparam t0={t0}
.csparam u1={u1}
.csparam pair={pair}
.csparam sweep_w0={sweep_w0}
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {vbd + vex + vq}
Vib ibset 0 1
Vfire firesrc 0 0
Vho1 ho1src 0 0
Vho0 ho0src 0 0
Vphoton photon psweep pwl(0 0
+ 10n 0 10.02n 1 10.22n 1 10.24n 0
+ {t0} 0 {t0 + 20p} 1 {t0 + 220p} 1 {t0 + 240p} 0
+ {t0 + 1 * spacing} 0 {t0 + 1 * spacing + 20p} 1 {t0 + 1 * spacing + 220p} 1 {t0 + 1 * spacing + 240p} 0
+ {t0 + 2 * spacing} 0 {t0 + 2 * spacing + 20p} 1 {t0 + 2 * spacing + 220p} 1 {t0 + 2 * spacing + 240p} 0
+ {t0 + 3 * spacing} 0 {t0 + 3 * spacing + 20p} 1 {t0 + 3 * spacing + 220p} 1 {t0 + 3 * spacing + 240p} 0
+ {t0 + 4 * spacing} 0 {t0 + 4 * spacing + 20p} 1 {t0 + 4 * spacing + 220p} 1 {t0 + 4 * spacing + 240p} 0
+ {t0 + 5 * spacing} 0 {t0 + 5 * spacing + 20p} 1 {t0 + 5 * spacing + 220p} 1 {t0 + 5 * spacing + 240p} 0
+ {t0 + 6 * spacing} 0 {t0 + 6 * spacing + 20p} 1 {t0 + 6 * spacing + 220p} 1 {t0 + 6 * spacing + 240p} 0
+ {t0 + 7 * spacing} 0 {t0 + 7 * spacing + 20p} 1 {t0 + 7 * spacing + 220p} 1 {t0 + 7 * spacing + 240p} 0
+ {t0 + 8 * spacing} 0 {t0 + 8 * spacing + 20p} 1 {t0 + 8 * spacing + 220p} 1 {t0 + 8 * spacing + 240p} 0
+ {t0 + 9 * spacing} 0 {t0 + 9 * spacing + 20p} 1 {t0 + 9 * spacing + 220p} 1 {t0 + 9 * spacing + 240p} 0
+ {t0 + 10 * spacing} 0 {t0 + 10 * spacing + 20p} 1 {t0 + 10 * spacing + 220p} 1 {t0 + 10 * spacing + 240p} 0
+ {t0 + 11 * spacing} 0 {t0 + 11 * spacing + 20p} 1 {t0 + 11 * spacing + 220p} 1 {t0 + 11 * spacing + 240p} 0
+ {t0 + 12 * spacing} 0 {t0 + 12 * spacing + 20p} 1 {t0 + 12 * spacing + 220p} 1 {t0 + 12 * spacing + 240p} 0
+ {t0 + 13 * spacing} 0 {t0 + 13 * spacing + 20p} 1 {t0 + 13 * spacing + 220p} 1 {t0 + 13 * spacing + 240p} 0
+ {t0 + 14 * spacing} 0 {t0 + 14 * spacing + 20p} 1 {t0 + 14 * spacing + 220p} 1 {t0 + 14 * spacing + 240p} 0
+ {t0 + 15 * spacing} 0 {t0 + 15 * spacing + 20p} 1 {t0 + 15 * spacing + 220p} 1 {t0 + 15 * spacing + 240p} 0
+ {t0 + 16 * spacing} 0 {t0 + 16 * spacing + 20p} 1 {t0 + 16 * spacing + 220p} 1 {t0 + 16 * spacing + 240p} 0
+ {t0 + 17 * spacing} 0 {t0 + 17 * spacing + 20p} 1 {t0 + 17 * spacing + 220p} 1 {t0 + 17 * spacing + 240p} 0
+ {t0 + 18 * spacing} 0 {t0 + 18 * spacing + 20p} 1 {t0 + 18 * spacing + 220p} 1 {t0 + 18 * spacing + 240p} 0
+ {t0 + 19 * spacing} 0 {t0 + 19 * spacing + 20p} 1 {t0 + 19 * spacing + 220p} 1 {t0 + 19 * spacing + 240p} 0
+ {u1} 0 {u1 + 20p} 1 {u1 + 220p} 1 {u1 + 240p} 0
+ {u1 + d1} 0 {u1 + d1 + 20p} 1 {u1 + d1 + 220p} 1 {u1 + d1 + 240p} 0
+ {u1 + pair} 0 {u1 + pair + 20p} 1 {u1 + pair + 220p} 1 {u1 + pair + 240p} 0
+ {u1 + pair + d2} 0 {u1 + pair + d2 + 20p} 1 {u1 + pair + d2 + 220p} 1 {u1 + pair + d2 + 240p} 0
+ {u1 + 2 * pair} 0 {u1 + 2 * pair + 20p} 1 {u1 + 2 * pair + 220p} 1 {u1 + 2 * pair + 240p} 0
+ {u1 + 2 * pair + d3} 0 {u1 + 2 * pair + d3 + 20p} 1 {u1 + 2 * pair + d3 + 220p} 1 {u1 + 2 * pair + d3 + 240p} 0
+ {u1 + 3 * pair} 0 {u1 + 3 * pair + 20p} 1 {u1 + 3 * pair + 220p} 1 {u1 + 3 * pair + 240p} 0
+ {u1 + 3 * pair + d4} 0 {u1 + 3 * pair + d4 + 20p} 1 {u1 + 3 * pair + d4 + 220p} 1 {u1 + 3 * pair + d4 + 240p} 0
+ {u1 + 4 * pair} 0 {u1 + 4 * pair + 20p} 1 {u1 + 4 * pair + 220p} 1 {u1 + 4 * pair + 240p} 0
+ {u1 + 4 * pair + d5} 0 {u1 + 4 * pair + d5 + 20p} 1 {u1 + 4 * pair + d5 + 220p} 1 {u1 + 4 * pair + d5 + 240p} 0
+ {u1 + 5 * pair} 0 {u1 + 5 * pair + 20p} 1 {u1 + 5 * pair + 220p} 1 {u1 + 5 * pair + 240p} 0
+ {u1 + 5 * pair + d6} 0 {u1 + 5 * pair + d6 + 20p} 1 {u1 + 5 * pair + d6 + 220p} 1 {u1 + 5 * pair + d6 + 240p} 0)
Vsweep psweep 0 pwl(0 0
+ {w0} 0 {w0 + 20p} 1 {w0 + 220p} 1 {w0 + 240p} 0
+ {w0 + s0} 0 {w0 + s0 + 20p} 1 {w0 + s0 + 220p} 1 {w0 + s0 + 240p} 0
+ {w0 + 1 * sweep_pair} 0 {w0 + 1 * sweep_pair + 20p} 1 {w0 + 1 * sweep_pair + 220p} 1 {w0 + 1 * sweep_pair + 240p} 0
+ {w0 + 1 * sweep_pair + s0 + 1 * sweep_step} 0 {w0 + 1 * sweep_pair + s0 + 1 * sweep_step + 20p} 1 {w0 + 1 * sweep_pair + s0 + 1 * sweep_step + 220p} 1 {w0 + 1 * sweep_pair + s0 + 1 * sweep_step + 240p} 0
+ {w0 + 2 * sweep_pair} 0 {w0 + 2 * sweep_pair + 20p} 1 {w0 + 2 * sweep_pair + 220p} 1 {w0 + 2 * sweep_pair + 240p} 0
+ {w0 + 2 * sweep_pair + s0 + 2 * sweep_step} 0 {w0 + 2 * sweep_pair + s0 + 2 * sweep_step + 20p} 1 {w0 + 2 * sweep_pair + s0 + 2 * sweep_step + 220p} 1 {w0 + 2 * sweep_pair + s0 + 2 * sweep_step + 240p} 0
+ {w0 + 3 * sweep_pair} 0 {w0 + 3 * sweep_pair + 20p} 1 {w0 + 3 * sweep_pair + 220p} 1 {w0 + 3 * sweep_pair + 240p} 0
+ {w0 + 3 * sweep_pair + s0 + 3 * sweep_step} 0 {w0 + 3 * sweep_pair + s0 + 3 * sweep_step + 20p} 1 {w0 + 3 * sweep_pair + s0 + 3 * sweep_step + 220p} 1 {w0 + 3 * sweep_pair + s0 + 3 * sweep_step + 240p} 0
+ {w0 + 4 * sweep_pair} 0 {w0 + 4 * sweep_pair + 20p} 1 {w0 + 4 * sweep_pair + 220p} 1 {w0 + 4 * sweep_pair + 240p} 0
+ {w0 + 4 * sweep_pair + s0 + 4 * sweep_step} 0 {w0 + 4 * sweep_pair + s0 + 4 * sweep_step + 20p} 1 {w0 + 4 * sweep_pair + s0 + 4 * sweep_step + 220p} 1 {w0 + 4 * sweep_pair + s0 + 4 * sweep_step + 240p} 0
+ {w0 + 5 * sweep_pair} 0 {w0 + 5 * sweep_pair + 20p} 1 {w0 + 5 * sweep_pair + 220p} 1 {w0 + 5 * sweep_pair + 240p} 0
+ {w0 + 5 * sweep_pair + s0 + 5 * sweep_step} 0 {w0 + 5 * sweep_pair + s0 + 5 * sweep_step + 20p} 1 {w0 + 5 * sweep_pair + s0 + 5 * sweep_step + 220p} 1 {w0 + 5 * sweep_pair + s0 + 5 * sweep_step + 240p} 0
+ {w0 + 6 * sweep_pair} 0 {w0 + 6 * sweep_pair + 20p} 1 {w0 + 6 * sweep_pair + 220p} 1 {w0 + 6 * sweep_pair + 240p} 0
+ {w0 + 6 * sweep_pair + s0 + 6 * sweep_step} 0 {w0 + 6 * sweep_pair + s0 + 6 * sweep_step + 20p} 1 {w0 + 6 * sweep_pair + s0 + 6 * sweep_step + 220p} 1 {w0 + 6 * sweep_pair + s0 + 6 * sweep_step + 240p} 0
+ {w0 + 7 * sweep_pair} 0 {w0 + 7 * sweep_pair + 20p} 1 {w0 + 7 * sweep_pair + 220p} 1 {w0 + 7 * sweep_pair + 240p} 0
+ {w0 + 7 * sweep_pair + s0 + 7 * sweep_step} 0 {w0 + 7 * sweep_pair + s0 + 7 * sweep_step + 20p} 1 {w0 + 7 * sweep_pair + s0 + 7 * sweep_step + 220p} 1 {w0 + 7 * sweep_pair + s0 + 7 * sweep_step + 240p} 0
+ {w0 + 8 * sweep_pair} 0 {w0 + 8 * sweep_pair + 20p} 1 {w0 + 8 * sweep_pair + 220p} 1 {w0 + 8 * sweep_pair + 240p} 0
+ {w0 + 8 * sweep_pair + s0 + 8 * sweep_step} 0 {w0 + 8 * sweep_pair + s0 + 8 * sweep_step + 20p} 1 {w0 + 8 * sweep_pair + s0 + 8 * sweep_step + 220p} 1 {w0 + 8 * sweep_pair + s0 + 8 * sweep_step + 240p} 0
+ {w0 + 9 * sweep_pair} 0 {w0 + 9 * sweep_pair + 20p} 1 {w0 + 9 * sweep_pair + 220p} 1 {w0 + 9 * sweep_pair + 240p} 0
+ {w0 + 9 * sweep_pair + s0 + 9 * sweep_step} 0 {w0 + 9 * sweep_pair + s0 + 9 * sweep_step + 20p} 1 {w0 + 9 * sweep_pair + s0 + 9 * sweep_step + 220p} 1 {w0 + 9 * sweep_pair + s0 + 9 * sweep_step + 240p} 0
+ {w0 + 10 * sweep_pair} 0 {w0 + 10 * sweep_pair + 20p} 1 {w0 + 10 * sweep_pair + 220p} 1 {w0 + 10 * sweep_pair + 240p} 0
+ {w0 + 10 * sweep_pair + s0 + 10 * sweep_step} 0 {w0 + 10 * sweep_pair + s0 + 10 * sweep_step + 20p} 1 {w0 + 10 * sweep_pair + s0 + 10 * sweep_step + 220p} 1 {w0 + 10 * sweep_pair + s0 + 10 * sweep_step + 240p} 0
+ {w0 + 11 * sweep_pair} 0 {w0 + 11 * sweep_pair + 20p} 1 {w0 + 11 * sweep_pair + 220p} 1 {w0 + 11 * sweep_pair + 240p} 0
+ {w0 + 11 * sweep_pair + s0 + 11 * sweep_step} 0 {w0 + 11 * sweep_pair + s0 + 11 * sweep_step + 20p} 1 {w0 + 11 * sweep_pair + s0 + 11 * sweep_step + 220p} 1 {w0 + 11 * sweep_pair + s0 + 11 * sweep_step + 240p} 0
+ {w0 + 12 * sweep_pair} 0 {w0 + 12 * sweep_pair + 20p} 1 {w0 + 12 * sweep_pair + 220p} 1 {w0 + 12 * sweep_pair + 240p} 0
+ {w0 + 12 * sweep_pair + s0 + 12 * sweep_step} 0 {w0 + 12 * sweep_pair + s0 + 12 * sweep_step + 20p} 1 {w0 + 12 * sweep_pair + s0 + 12 * sweep_step + 220p} 1 {w0 + 12 * sweep_pair + s0 + 12 * sweep_step + 240p} 0
+ {w0 + 13 * sweep_pair} 0 {w0 + 13 * sweep_pair + 20p} 1 {w0 + 13 * sweep_pair + 220p} 1 {w0 + 13 * sweep_pair + 240p} 0
+ {w0 + 13 * sweep_pair + s0 + 13 * sweep_step} 0 {w0 + 13 * sweep_pair + s0 + 13 * sweep_step + 20p} 1 {w0 + 13 * sweep_pair + s0 + 13 * sweep_step + 220p} 1 {w0 + 13 * sweep_pair + s0 + 13 * sweep_step + 240p} 0
+ {w0 + 14 * sweep_pair} 0 {w0 + 14 * sweep_pair + 20p} 1 {w0 + 14 * sweep_pair + 220p} 1 {w0 + 14 * sweep_pair + 240p} 0
+ {w0 + 14 * sweep_pair + s0 + 14 * sweep_step} 0 {w0 + 14 * sweep_pair + s0 + 14 * sweep_step + 20p} 1 {w0 + 14 * sweep_pair + s0 + 14 * sweep_step + 220p} 1 {w0 + 14 * sweep_pair + s0 + 14 * sweep_step + 240p} 0
+ {w0 + 15 * sweep_pair} 0 {w0 + 15 * sweep_pair + 20p} 1 {w0 + 15 * sweep_pair + 220p} 1 {w0 + 15 * sweep_pair + 240p} 0
+ {w0 + 15 * sweep_pair + s0 + 15 * sweep_step} 0 {w0 + 15 * sweep_pair + s0 + 15 * sweep_step + 20p} 1 {w0 + 15 * sweep_pair + s0 + 15 * sweep_step + 220p} 1 {w0 + 15 * sweep_pair + s0 + 15 * sweep_step + 240p} 0
+ {w0 + 16 * sweep_pair} 0 {w0 + 16 * sweep_pair + 20p} 1 {w0 + 16 * sweep_pair + 220p} 1 {w0 + 16 * sweep_pair + 240p} 0
+ {w0 + 16 * sweep_pair + s0 + 16 * sweep_step} 0 {w0 + 16 * sweep_pair + s0 + 16 * sweep_step + 20p} 1 {w0 + 16 * sweep_pair + s0 + 16 * sweep_step + 220p} 1 {w0 + 16 * sweep_pair + s0 + 16 * sweep_step + 240p} 0
+ {w0 + 17 * sweep_pair} 0 {w0 + 17 * sweep_pair + 20p} 1 {w0 + 17 * sweep_pair + 220p} 1 {w0 + 17 * sweep_pair + 240p} 0
+ {w0 + 17 * sweep_pair + s0 + 17 * sweep_step} 0 {w0 + 17 * sweep_pair + s0 + 17 * sweep_step + 20p} 1 {w0 + 17 * sweep_pair + s0 + 17 * sweep_step + 220p} 1 {w0 + 17 * sweep_pair + s0 + 17 * sweep_step + 240p} 0
+ {w0 + 18 * sweep_pair} 0 {w0 + 18 * sweep_pair + 20p} 1 {w0 + 18 * sweep_pair + 220p} 1 {w0 + 18 * sweep_pair + 240p} 0
+ {w0 + 18 * sweep_pair + s0 + 18 * sweep_step} 0 {w0 + 18 * sweep_pair + s0 + 18 * sweep_step + 20p} 1 {w0 + 18 * sweep_pair + s0 + 18 * sweep_step + 220p} 1 {w0 + 18 * sweep_pair + s0 + 18 * sweep_step + 240p} 0
+ {w0 + 19 * sweep_pair} 0 {w0 + 19 * sweep_pair + 20p} 1 {w0 + 19 * sweep_pair + 220p} 1 {w0 + 19 * sweep_pair + 240p} 0
+ {w0 + 19 * sweep_pair + s0 + 19 * sweep_step} 0 {w0 + 19 * sweep_pair + s0 + 19 * sweep_step + 20p} 1 {w0 + 19 * sweep_pair + s0 + 19 * sweep_step + 220p} 1 {w0 + 19 * sweep_pair + s0 + 19 * sweep_step + 240p} 0
+ {w0 + 20 * sweep_pair} 0 {w0 + 20 * sweep_pair + 20p} 1 {w0 + 20 * sweep_pair + 220p} 1 {w0 + 20 * sweep_pair + 240p} 0
+ {w0 + 20 * sweep_pair + s0 + 20 * sweep_step} 0 {w0 + 20 * sweep_pair + s0 + 20 * sweep_step + 20p} 1 {w0 + 20 * sweep_pair + s0 + 20 * sweep_step + 220p} 1 {w0 + 20 * sweep_pair + s0 + 20 * sweep_step + 240p} 0
+ {w0 + 21 * sweep_pair} 0 {w0 + 21 * sweep_pair + 20p} 1 {w0 + 21 * sweep_pair + 220p} 1 {w0 + 21 * sweep_pair + 240p} 0
+ {w0 + 21 * sweep_pair + s0 + 21 * sweep_step} 0 {w0 + 21 * sweep_pair + s0 + 21 * sweep_step + 20p} 1 {w0 + 21 * sweep_pair + s0 + 21 * sweep_step + 220p} 1 {w0 + 21 * sweep_pair + s0 + 21 * sweep_step + 240p} 0
+ {w0 + 22 * sweep_pair} 0 {w0 + 22 * sweep_pair + 20p} 1 {w0 + 22 * sweep_pair + 220p} 1 {w0 + 22 * sweep_pair + 240p} 0
+ {w0 + 22 * sweep_pair + s0 + 22 * sweep_step} 0 {w0 + 22 * sweep_pair + s0 + 22 * sweep_step + 20p} 1 {w0 + 22 * sweep_pair + s0 + 22 * sweep_step + 220p} 1 {w0 + 22 * sweep_pair + s0 + 22 * sweep_step + 240p} 0
+ {w0 + 23 * sweep_pair} 0 {w0 + 23 * sweep_pair + 20p} 1 {w0 + 23 * sweep_pair + 220p} 1 {w0 + 23 * sweep_pair + 240p} 0
+ {w0 + 23 * sweep_pair + s0 + 23 * sweep_step} 0 {w0 + 23 * sweep_pair + s0 + 23 * sweep_step + 20p} 1 {w0 + 23 * sweep_pair + s0 + 23 * sweep_step + 220p} 1 {w0 + 23 * sweep_pair + s0 + 23 * sweep_step + 240p} 0
+ {w0 + 24 * sweep_pair} 0 {w0 + 24 * sweep_pair + 20p} 1 {w0 + 24 * sweep_pair + 220p} 1 {w0 + 24 * sweep_pair + 240p} 0
+ {w0 + 24 * sweep_pair + s0 + 24 * sweep_step} 0 {w0 + 24 * sweep_pair + s0 + 24 * sweep_step + 20p} 1 {w0 + 24 * sweep_pair + s0 + 24 * sweep_step + 220p} 1 {w0 + 24 * sweep_pair + s0 + 24 * sweep_step + 240p} 0
+ {w0 + 25 * sweep_pair} 0 {w0 + 25 * sweep_pair + 20p} 1 {w0 + 25 * sweep_pair + 220p} 1 {w0 + 25 * sweep_pair + 240p} 0
+ {w0 + 25 * sweep_pair + s0 + 25 * sweep_step} 0 {w0 + 25 * sweep_pair + s0 + 25 * sweep_step + 20p} 1 {w0 + 25 * sweep_pair + s0 + 25 * sweep_step + 220p} 1 {w0 + 25 * sweep_pair + s0 + 25 * sweep_step + 240p} 0)
Rsweep psweep 0 1meg

.control
set num_threads=1
let half = supply / 2

* Calibrate on the first photon
save v(anode) v(busy) v(xspad.state) v(xcore.xrecharge.rch) v(out)
+ v(xcore.xrecharge.hold) v(xcore.xrecharge.kramp) v(xcore.det)
tran 50p 40n
let points = length(time)
set points = "$&points"
let onset = -1
let restored = -1
let busyfall = -1
let rchfall = -1
let outfall = -1
let tout = -1
let detfall = -1
meas tran onset when v(xspad.state)=0.5 rise=1
let armed = v(anode)[0]
let level = armed + 0.1 * excess
meas tran restored when v(anode)=$&level fall=last from=$&onset
meas tran busyfall when v(busy)=$&half fall=1 from=$&onset
meas tran rchfall when v(xcore.xrecharge.rch)=$&half fall=1 from=$&onset
meas tran outfall when v(out)=$&half fall=1 from=$&onset
meas tran tout when v(out)=$&half rise=1 from=$&onset
meas tran detfall when v(xcore.det)=$&half fall=1 from=$&onset
let calibrated = (onset gt 0) and (restored gt onset) and (busyfall gt onset) and (rchfall gt onset) and (outfall gt onset) and (tout gt onset) and (detfall gt onset) and (detfall lt rchfall)
set level = "$&level"
set armed = "$&armed"

if calibrated
  let first = (max(restored, busyfall) - onset) * 1e9
  let from = (restored - onset) * 1e9
  let rchend = (rchfall - onset) * 1e9
  let to = (busyfall - onset) * 1e9
  let detend = (detfall - onset) * 1e9
  echo "sustained: first event dead time $&first ns, anode restored $&from ns, DET falls $&detend ns, RCH ends $&rchend ns, BUSY falls $&to ns after onset"

  * Time the timing nodes' return to 95% of their rest level after RCH
  let holdrest = v(xcore.xrecharge.hold)[0]
  let ramprest = v(xcore.xrecharge.kramp)[0]
  let holdback = -1
  let rampback = -1
  let holdlevel = 0.95 * holdrest
  let ramplevel = 0.95 * ramprest
  meas tran holdback when v(xcore.xrecharge.hold)=$&holdlevel rise=last
  meas tran rampback when v(xcore.xrecharge.kramp)=$&ramplevel rise=last
  let holdready = (holdback - rchfall) * 1e9
  let rampready = (rampback - rchfall) * 1e9
  echo "sustained: HOLD back $&holdready ns and KRAMP back $&rampready ns after RCH ends"

  * Place each second photon in the armed tail, onset to onset
  * A photon whose own trigger comes before OUT has fallen merges into the
  * first pulse, so three land before that boundary and three after it, each
  * clear of it by 0.1 ns.
  let lead = onset - 10e-9
  let trigger = tout - onset
  let boundary = outfall - trigger
  let early_end = max(boundary - 0.1e-9, restored + 0.1e-9)
  let late_start = boundary + 0.1e-9
  let late_end = busyfall
  let position = vector(6)
  let index = 0
  while index < 3
    let position[index] = restored + (0.1 + 0.4 * index) * (early_end - restored) - onset
    let position[index + 3] = late_start + (0.1 + 0.4 * index) * (late_end - late_start) - onset
    let index = index + 1
  end
  let q1 = position[0]
  let q2 = position[1]
  let q3 = position[2]
  let q4 = position[3]
  let q5 = position[4]
  let q6 = position[5]
  alterparam d1 = $&q1
  alterparam d2 = $&q2
  alterparam d3 = $&q3
  alterparam d4 = $&q4
  alterparam d5 = $&q5
  alterparam d6 = $&q6
  set q1 = "$&q1"
  set q2 = "$&q2"
  set q3 = "$&q3"
  set q4 = "$&q4"
  set q5 = "$&q5"
  set q6 = "$&q6"
  set lead = "$&lead"
  set early = "3"
  let sweep_start = detfall - onset - 0.45e-9
  let restore_start = restored - onset - 40e-12
  set sweep_start = "$&sweep_start"
  set restore_start = "$&restore_start"
  reset

  * Run the train and the pairs
  let tstop = u1 + 6 * pair
  save v(anode) v(busy) v(xspad.state) v(out) v(vdd)
  tran 100p $&tstop
  let points = $points + length(time)
  set points = "$&points"
  echo "sustained: train and pairs done"

  * Time every event of the train up to the next photon
  let dead = vector(20)
  let measured = 1
  let index = 0
  while index < 20
    let count = index + 2
    let until = t0 + (index + 1) * spacing
    let onsetk = -1
    let busyk = -1
    let restoredk = -1
    meas tran onsetk when v(xspad.state)=0.5 rise=$&count
    meas tran busyk when v(busy)=$&half fall=1 from=$&onsetk
    meas tran restoredk when v(anode)=$level fall=last from=$&onsetk to=$&until
    let ok = (onsetk gt 0) and (busyk gt onsetk) and (restoredk gt onsetk) and (max(busyk, restoredk) lt until)
    if ok
      let dead[index] = (max(busyk, restoredk) - onsetk) * 1e9
      let value = dead[index]
      echo "sustained: train photon $&count dead time $&value ns"
    else
      echo "sustained: train photon $&count is not re-armed before the next photon"
      let measured = 0
    end
    let index = index + 1
  end

  * Time the second photon of every pair from its own onset
  let armed_dead = vector(6)
  let index = 0
  while index < 6
    let count = 23 + 2 * index
    let until = u1 + (index + 1) * pair
    let onsetk = -1
    let busyk = -1
    let restoredk = -1
    meas tran onsetk when v(xspad.state)=0.5 rise=$&count
    meas tran busyk when v(busy)=$&half fall=1 from=$&onsetk
    meas tran restoredk when v(anode)=$level fall=last from=$&onsetk to=$&until
    let ok = (onsetk gt 0) and (busyk gt onsetk) and (restoredk gt onsetk) and (max(busyk, restoredk) lt until)
    if ok
      let armed_dead[index] = (max(busyk, restoredk) - onsetk) * 1e9
      let value = armed_dead[index]
      let after = (onsetk - u1 - index * pair - $lead) * 1e9
      echo "sustained: photon $&after ns after the first onset, in the armed tail, dead time $&value ns"
    else
      echo "sustained: the photon of pair $&index in the armed tail gives no complete event"
      let measured = 0
    end
    let index = index + 1
  end

  * Expected counts
  * Every photon counts but the first three second photons, which merge.
  echo "# photon time and expected OUT edges until the next photon" > sustained.schedule
  echo "photon 10.01e-9 1" >> sustained.schedule
  let index = 0
  while index < 20
    let when = t0 + index * spacing + 10e-12
    echo "photon $&when 1" >> sustained.schedule
    let index = index + 1
  end
  compose position values $q1 $q2 $q3 $q4 $q5 $q6
  let index = 0
  while index < 6
    let start = u1 + index * pair + 10e-12
    let second = start + position[index]
    let counted = index ge $early
    echo "photon $&start 1" >> sustained.schedule
    echo "photon $&second $&counted" >> sustained.schedule
    let index = index + 1
  end
  set filetype=ascii
  write sustained.raw v(out) v(vdd)

  * Keep the train's figures, since the next run starts a new plot
  set complete = "$&measured"
  if measured
    let longest = vecmax(dead)
    let spread = vecmax(abs(dead - dead[0])) / dead[0] * 100
    let pairs_longest = vecmax(armed_dead)
    set longest = "$&longest"
    set spread = "$&spread"
    set pairs_longest = "$&pairs_longest"
  end

  * Run the two sweeps
  * Neither sweep is counted against a schedule, because photons that come
  * while OUT is still high merge into the first pulse, and those near OUT's
  * fall may merge or not. The sweep from the restore runs at a 10 ps maximum
  * time step, since its dead times differ by a few ps from one photon to
  * the next.
  alterparam t0 = 10u
  alterparam u1 = 20u
  alterparam w0 = $&sweep_w0
  foreach run 0 1
    if $run = 0
      set what = "sweep"
      set start = $sweep_start
      set step = "20e-12"
      set count = "26"
      set gap = "25e-9"
      set tmax = "100e-12"
    else
      set what = "restore sweep"
      set start = $restore_start
      set step = "10e-12"
      set count = "15"
      set gap = "20e-9"
      set tmax = "10e-12"
    end
    alterparam s0 = $start
    alterparam sweep_step = $step
    alterparam sweep_pair = $gap
    reset
    let tstop = sweep_w0 + $count * $gap
    save v(anode) v(busy) v(xspad.state)
    tran 100p $&tstop 0 $tmax
    let points = $points + length(time)
    set points = "$&points"
    echo "sustained: $what done"

    * Time every second photon that finds the anode within 10% of the
    * excess bias, from its own onset to BUSY's last fall
    let s0 = $start
    let step = $step
    let gap = $gap
    let swept_dead = vector($count) * 0
    let held = 0
    let index = 0
    while index < $count
      let begin = sweep_w0 + index * gap
      let when = begin + s0 + index * step
      let until = begin + gap
      let onset1 = -1
      let onsetk = -1
      let busyk = -1
      let restoredk = -1
      let found = -1
      meas tran onset1 when v(xspad.state)=0.5 rise=1 from=$&begin
      meas tran onsetk when v(xspad.state)=0.5 rise=1 from=$&when
      meas tran found find v(anode) at=$&when
      let armedk = (found gt -0.5) and (found lt $level)
      let over = (found - $armed) * 1e3
      meas tran busyk when v(busy)=$&half fall=last from=$&onsetk to=$&until
      meas tran restoredk when v(anode)=$level fall=last from=$&onsetk to=$&until
      let after = (onsetk - onset1) * 1e9
      let ok = (onset1 gt begin) and (onsetk gt when) and (busyk gt onsetk) and (restoredk gt onsetk) and (max(busyk, restoredk) lt until)
      if found lt -0.5
        echo "sustained: $what photon $&index has no anode level"
        set complete = "0"
      end
      if armedk
        if ok
          let swept_dead[index] = (max(busyk, restoredk) - onsetk) * 1e9
          let value = swept_dead[index]
          echo "sustained: $what photon $&after ns after the first onset, anode $&over mV over its armed level, dead time $&value ns"
          let held = held + 1
        else
          echo "sustained: $what photon $&index finds the SPAD armed and gives no complete event"
          set complete = "0"
        end
      else
        echo "sustained: $what photon $&after ns after the first onset finds the anode $&over mV over its armed level, outside 10% of the excess bias, not held"
      end
      let index = index + 1
    end
    echo "sustained: $&held of $count $what photons find the SPAD armed"
    * The sweep from the restore must start before it
    if ($run = 1) and (swept_dead[0] gt 0)
      echo "sustained: the restore sweep's first photon finds the SPAD armed, so the sweep starts after the restore"
      set complete = "0"
    end
    let swept_longest = vecmax(swept_dead)
    set longest_$run = "$&swept_longest"
  end

  if $complete
    let armed_longest = max($pairs_longest, max($longest_0, $longest_1))
    echo "dead_time_max_ns = $longest"
    echo "dead_time_spread_pct = $spread"
    echo "sweep_dead_time_max_ns = $longest_0"
    echo "restore_dead_time_max_ns = $longest_1"
    echo "armed_dead_time_max_ns = $&armed_longest"
  end
else
  echo "sustained: the calibration photon gives no complete event"
end

* Report the cost of the runs
echo "sustained: $points time points (budget 60000), run time on the next line (budget 420 s)"
rusage totalcputime
.endc
.end
