* Self-test at a long hold-off code
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* Set the code, hold VHV below breakdown from the start and start the run
* The code reaches the pixel and the self-test from the same configuration
* lines. Each window lasts 10, 14 or 22 clock cycles at codes 1, 2 and 3, and
* a run is one idle window and 100 windows.
.param hocode=3
.param bit1={floor(hocode / 2)}
.param bit0={hocode - 2 * floor(hocode / 2)}
.param window={hocode == 1 ? 100n : (hocode == 2 ? 140n : 220n)}
.param tstart=200n
.param tend={tstart + 102 * window}
.param hvtest={vbd + vex + vq - 3}
.csparam supply={vdd}
.csparam code={hocode}
.csparam tstop={tend + 10n}
.csparam tread={tend}

* Feed the pixel
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {hvtest}
Vib ibset 0 1
Vphoton photon 0 0
Vho1 ho1src 0 {bit1 * vdd}
Vho0 ho0src 0 {bit0 * vdd}

* Clock, reset and start the logic
Vclk clk_a 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_a 0 pwl(0 0 20n 0 20.1n {vdd})
Vstart start_a 0 pwl(0 0 {tstart} 0 {tstart + 100p} {vdd} {tstart + 50n} {vdd} {tstart + 50.1n} 0)

* Convert the logic inputs and OUT to digital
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
save v(out) v(busy) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0)
+ v(done_a) v(pass_a)
echo "selftest_long: code $&code, run to $&tstop s"
tran 1n $&tstop

* Decode the results at the end of the run
let detected = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran level_bit find v(cnt$bit) at=$&tread
  let detected = detected + weight * floor(level_bit / supply + 0.5)
  let weight = weight / 2
end
meas tran level_pass find v(pass_a) at=$&tread
let passed = floor(level_pass / supply + 0.5)
meas tran level_done find v(done_a) at=$&tread
let finished = floor(level_done / supply + 0.5)

* Report the verdict once the logic has finished
if finished
  echo "detected = $&detected"
  echo "pass = $&passed"
else
  echo "selftest_long: logic not done at the end of the run"
end

* Report the cost of the run
let points = length(time)
echo "selftest_long: $&points time points (budget 115000), run time on the next line (budget 1200 s)"
rusage totalcputime
.endc
.end
