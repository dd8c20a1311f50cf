* Trigger jitter estimate
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


.csparam supply={vdd}
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {vbd + vex + vq}
Vib ibset 0 1
Vfire firesrc 0 0
Vho1 ho1src 0 0
Vho0 ho0src 0 0
Vphoton photon 0 pwl(0 0 2n 0 2.02n 1 2.22n 1 2.24n 0)

* anode current, ramped slowly to find the trip
Iramp 0 anode pwl(0 0 3u 0 3.001u 0 6u 12u)

* bias of the noise run, the avalanche as the SPAD's 1 kOhm to a voltage
* The resistor is open in the transients and 1 kOhm for the noise run, where
* its source holds the anode where DETN sits at 3/4 of the supply.
Vbias bias 0 0
Rbias bias anode 1e12
Inoise 0 anode dc 0 ac 1

.control
set num_threads=1
let half = supply / 2
let level = 0.75 * supply
set level = "$&level"
set half = "$&half"

* find the discriminator's input trip and a bias point below it
* The anode current ramps slowly, so VS at DETN's half-supply crossing is the
* quasi-static trip. The bias point sits where DETN is at 3/4 of the supply,
* above the next inverter's trip, because the busy loop has no DC solution
* once DET rises.
save v(anode) v(xcore.vs) v(xcore.xdiscriminator.detn)
tran 1n 5.5u
meas tran tbias when v(xcore.xdiscriminator.detn)=$level fall=1 from=3.1u
meas tran ttrip when v(xcore.xdiscriminator.detn)=$half fall=1 from=3.1u
meas tran vs_trip find v(xcore.vs) at=$&ttrip
meas tran vs_bias find v(xcore.vs) at=$&tbias
meas tran anode_bias find v(anode) at=$&tbias
set vs_trip = "$&vs_trip"
set vs_bias = "$&vs_bias"
set anode_bias = "$&anode_bias"
let points = length(time)
set points = "$&points"

* time the optical edge through the trip
save v(xcore.vs) v(xspad.state)
tran 5p 3n
let points = $points + length(time)
set points = "$&points"
meas tran onset when v(xspad.state)=0.5 rise=1
meas tran tedge when v(xcore.vs)=$vs_trip rise=1
let vs_rate = deriv(v(xcore.vs))
meas tran vs_slope find vs_rate at=$&tedge
let edge = tedge - onset
meas tran vs_top max v(xcore.vs)
let vs_armed = v(xcore.vs)[0]
let vs_10 = vs_armed + 0.1 * (vs_top - vs_armed)
let vs_90 = vs_armed + 0.9 * (vs_top - vs_armed)
meas tran t10 when v(xcore.vs)=$&vs_10 rise=1
meas tran t90 when v(xcore.vs)=$&vs_90 rise=1
let rise = t90 - t10
set vs_slope = "$&vs_slope"
set edge = "$&edge"
set rise = "$&rise"

* hold the bias and check where DETN sits
alter Vbias dc = $anode_bias
alter Rbias = 1k
op
let detn_op = v(xcore.xdiscriminator.detn)
let vs_op = v(xcore.vs)
set detn_op = "$&detn_op"
set vs_op = "$&vs_op"

* gain from VS to DETN at the bias point, and its bandwidth
ac dec 20 1e6 1e11
let gain = mag(v(xcore.xdiscriminator.detn) / v(xcore.vs))
set acplot = $curplot
let gain_dc = gain[0]
let corner = gain_dc / sqrt(2)
meas ac fhigh when gain=$&corner fall=1
set gain_dc = "$&gain_dc"
set fhigh = "$&fhigh"

* refer DETN's noise to VS and integrate it over the band the edge sees
* The band ends at 0.35 over the VS edge's 10-90% rise time and starts at
* 1/(2 pi 10 ns), the shortest spacing of two timed events, since slower
* noise is a drift of the trip that the system's calibration takes out.
delete all
noise v(xcore.xdiscriminator.detn) Inoise dec 20 1e6 1e11
setplot previous
let flow = 1 / (2 * pi * 10e-9)
let fhigh = 0.35 / $rise
let density = onoise_spectrum^2 / {$acplot}.gain^2
let f = frequency
let n = length(f)
let lower = f[0,n-2]
let upper = f[1,n-1]
let steps = 0.5 * (density[0,n-2] + density[1,n-1]) * (upper - lower)
let inband = steps * (lower ge flow) * (upper le fhigh)
let sigma_vs = sqrt(mean(inband) * length(inband))
let sigma_wide = sqrt(mean(steps) * length(steps))
let rms = 1e12 * sigma_vs / $vs_slope

* report
let rate = $vs_slope * 1e-9
let low_mhz = flow * 1e-6
let high_mhz = fhigh * 1e-6
let gain_mhz = $fhigh * 1e-6
let rise_ps = $rise * 1e12
let edge_ps = $edge * 1e12
let uv = sigma_vs * 1e6
let uv_wide = sigma_wide * 1e6
echo "jitter: trip at VS = $vs_trip V, DETN at $level V with VS at $vs_bias V in the ramp"
echo "jitter: bias for the noise run, anode held at $anode_bias V, VS at $vs_op V, DETN at $detn_op V"
echo "jitter: gain from VS to DETN $gain_dc with $&gain_mhz MHz bandwidth"
echo "jitter: edge from onset to the trip $&edge_ps ps, VS slope $&rate V/ns there, VS rise time $&rise_ps ps"
echo "jitter: band $&low_mhz MHz to $&high_mhz MHz"
echo "jitter: VS-referred noise $&uv uV rms in the band, $&uv_wide uV from 1 MHz to 100 GHz"
echo "jitter: an estimate from .noise, the SPAD model and the bench sources are noiseless"
if sigma_vs > 0
  if $vs_slope > 0
    echo "band_low_mhz = $&low_mhz"
    echo "band_high_mhz = $&high_mhz"
    echo "input_noise_uv = $&uv"
    echo "slope_v_per_ns = $&rate"
    echo "rms_ps = $&rms"
  end
end

* Report the cost of the run
echo "jitter: $points time points (budget 10000), run time on the next line (budget 100 s)"
rusage totalcputime
.endc
.end
