* Self-test logic in d_cosim with a delayed-FIRE pixel stand-in

* Bench stimuli
Vclk clk_a 0 PULSE(0 1.8 0 0.1n 0.1n 4.9n 10n)
Vrst rst_a 0 PWL(0 0 20n 0 20.1n 1.8)
Vstart start_a 0 PWL(0 0 42n 0 42.1n 1.8 100n 1.8 100.1n 0 9002n 0 9002.1n 1.8 9100n 1.8 9100.1n 0)

* Add a dark-count pulse in window 40 of the second run
Vextra extra_a 0 PWL(0 0 12240n 0 12240.1n 1.8 12241n 1.8 12241.1n 0)

* Convert to digital, one threshold so that no time point reads as unknown
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
Vcode code_a 0 0
Ain [clk_a rst_a start_a det_a code_a code_a] [clk rst_n start det code1 code0] to_digital

* Run the RTL in Icarus
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/self_test.vvp"] delay=10p
Adut [clk rst_n start det code1 code0] [fire count6 count5 count4 count3 count2 count1 count0 done pass] null dut

* Convert to analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p
Aout [fire count6 count5 count4 count3 count2 count1 count0 done pass]
+ [fire_a cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 done_a pass_a] to_analog

* Load the injector input
Rinj fire_a inj 1k
Cinj inj 0 20f

* Answer FIRE after about 0.5 ns with a pulse that ends after about 5 ns
.param rearm=100k
Rdly inj dly 10k
Cdly dly 0 66f
Rend inj end {rearm}
Cend end 0 66f
Bdet det_a 0 V = max(0.9 + 0.9*tanh(20*min(v(dly) - 0.9, 0.9 - v(end))), v(extra_a))

.control
set num_threads=1
tran 0.1n 17.2u

* Measure the FIRE to det delay
meas tran det_delay trig v(fire_a) val=0.9 rise=1 targ v(det_a) val=0.9 rise=1

* Decode the first run before the second start
let first_detected = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran level find v(cnt$bit) at=8.9u
  let first_detected = first_detected + weight*floor(level/1.8 + 0.5)
  let weight = weight/2
end
meas tran level find v(pass_a) at=8.9u
let first_pass = floor(level/1.8 + 0.5)
meas tran level find v(done_a) at=8.9u
let first_done = floor(level/1.8 + 0.5)

* Decode the second run at the end
let second_detected = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran level find v(cnt$bit) at=17.19u
  let second_detected = second_detected + weight*floor(level/1.8 + 0.5)
  let weight = weight/2
end
meas tran level find v(pass_a) at=17.19u
let second_pass = floor(level/1.8 + 0.5)
meas tran level find v(done_a) at=17.19u
let second_done = floor(level/1.8 + 0.5)

* Report both runs
echo "detected = $&first_detected"
echo "pass = $&first_pass"
echo "done = $&first_done"
echo "detected_extra = $&second_detected"
echo "pass_extra = $&second_pass"
echo "done_extra = $&second_done"
.endc

.end
