* Test mode self-test bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* Time the photon, the VHV ramp below breakdown and the start
.param tphoton=30n
.param tramp=100n
.param tlowered={tramp + 3 / 5e6}
.param tstart=800n
.param hvfull={vbd + vex + vq}
.param hvtest={vbd + vex + vq - 3}
.csparam supply={vdd}
.csparam excess={vex}
.csparam tfirst={tstart}

* Feed the pixel
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 pwl(0 {hvfull} {tramp} {hvfull} {tlowered} {hvtest})
Vib ibset 0 1
Vho1 ho1src 0 0
Vho0 ho0src 0 0
Vphoton photon 0 pwl(0 0 {tphoton} 0 {tphoton + 20p} 1 {tphoton + 220p} 1 {tphoton + 240p} 0)

* Clock, reset and start the logic
Vclk clk_a 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_a 0 pwl(0 0 20n 0 20.1n {vdd})
Vstart start_a 0 pwl(0 0 {tstart} 0 {tstart + 100p} {vdd} {tstart + 50n} {vdd} {tstart + 50.1n} 0)

* Convert the logic inputs and OUT to digital
* Both thresholds sit at vdd/2 because a time point inside a band between
* them gives an unknown level, and Icarus takes 0-x-1 as two rising edges.
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
Ain [clk_a rst_a start_a out ho1src ho0src] [clk rst_n start det code1 code0] to_digital

* Run the self-test RTL in Icarus
.model self_test d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/self_test.vvp"] delay=10p
Aselftest [clk rst_n start det code1 code0] [fire_d count6 count5 count4 count3 count2 count1 count0 done pass] null self_test

* Drive FIRE through the fixture and bring the results out
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p
Aout [fire_d count6 count5 count4 count3 count2 count1 count0 done pass]
+ [firesrc cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 done_a pass_a] to_analog

.control
set num_threads=1
save v(out) v(anode) v(firesrc) v(busy) v(xspad.state)
+ v(xinjector.plate) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1)
+ v(cnt0) v(done_a) v(pass_a)
tran 200p 9.0u
let half = supply / 2

* Measure the optical dead time
let onset = -1
let tbusy = -1
let trestored = -1
meas tran onset when v(xspad.state)=0.5 rise=1
let armed = v(anode)[0]
let level = armed + 0.1 * excess
let until = onset + 30e-9
meas tran tbusy when v(busy)=$&half fall=1 from=$&onset
meas tran trestored when v(anode)=$&level fall=last from=$&onset to=$&until
let optical = (max(trestored, tbusy) - onset) * 1e9

* Measure the dead time of the third injected event
* The plate stays high until BUSY falls, so only its rising edge marks the onset.
let onset_injected = -1
let tbusy_injected = -1
let trestored_injected = -1
meas tran plate_rest find v(xinjector.plate) at=$&tfirst
let plate_mid = (plate_rest + supply) / 2
meas tran onset_injected when v(xinjector.plate)=$&plate_mid rise=3 from=$&tfirst
let before = onset_injected - 2e-9
meas tran armed_injected find v(anode) at=$&before
let level_injected = armed_injected + 0.1 * excess
let until = onset_injected + 30e-9
meas tran tbusy_injected when v(busy)=$&half fall=1 from=$&onset_injected
meas tran trestored_injected when v(anode)=$&level_injected fall=last from=$&onset_injected to=$&until
let injected = (max(trestored_injected, tbusy_injected) - onset_injected) * 1e9
let difference = 100 * abs(injected - optical) / optical

* Decode the results at the end of the run
let tend = 8.99e-6
let detected = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran level_bit find v(cnt$bit) at=$&tend
  let detected = detected + weight * floor(level_bit / supply + 0.5)
  let weight = weight / 2
end
meas tran level_pass find v(pass_a) at=$&tend
let passed = floor(level_pass / supply + 0.5)
meas tran level_done find v(done_a) at=$&tend
let finished = floor(level_done / supply + 0.5)

* Report the logic's verdict once it has finished
* The verdict stands without the optical reference, because a pixel that cannot recharge
* never restores its anode and leaves the dead times unmeasured.
if finished
  echo "detected = $&detected"
  echo "pass = $&passed"
else
  echo "selftest: logic not done at the end of the run"
end

* Compare the dead times only when both were measured
let optical_measured = (onset gt 0) and (tbusy gt 0) and (trestored gt 0)
let injected_measured = (onset_injected gt 0) and (tbusy_injected gt 0) and (trestored_injected gt 0)
if optical_measured and injected_measured
  echo "dead_time_diff_pct = $&difference"
  echo "dead_time_optical_ns = $&optical"
  echo "dead_time_injected_ns = $&injected"
  echo "selftest: third injection at $&onset_injected s, anode armed at $&armed_injected V"
else
  echo "selftest: dead times not compared, optical measured $&optical_measured, injected measured $&injected_measured"
end

* Report the cost of the run
let points = length(time)
echo "selftest: $&points time points (budget 90000), run time on the next line (budget 800 s)"
rusage totalcputime
.endc
.end
