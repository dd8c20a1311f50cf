* Photon train bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* case photons, placed after a calibration event
.param tb=51.5n tc=100n td=140n te=180n
.csparam supply={vdd}
.csparam excess={vex}
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {vbd + vex + vq}
Vib ibset 0 1
Vfire firesrc 0 0
Vho1 ho1src 0 0
Vho0 ho0src 0 0
Vphoton photon 0 pwl(0 0
+ 10n 0 10.02n 1 10.22n 1 10.24n 0
+ 32n 0 32.02n 1 32.22n 1 32.24n 0
+ 50n 0 50.02n 1 50.22n 1 50.24n 0
+ {tb} 0 {tb + 20p} 1 {tb + 220p} 1 {tb + 240p} 0
+ 72n 0 72.02n 1 72.22n 1 72.24n 0
+ 90n 0 90.02n 1 90.22n 1 90.24n 0
+ {tc} 0 {tc + 20p} 1 {tc + 220p} 1 {tc + 240p} 0
+ 112n 0 112.02n 1 112.22n 1 112.24n 0
+ 130n 0 130.02n 1 130.22n 1 130.24n 0
+ {td} 0 {td + 20p} 1 {td + 220p} 1 {td + 240p} 0
+ 152n 0 152.02n 1 152.22n 1 152.24n 0
+ 170n 0 170.02n 1 170.22n 1 170.24n 0
+ {te} 0 {te + 20p} 1 {te + 220p} 1 {te + 240p} 0
+ 192n 0 192.02n 1 192.22n 1 192.24n 0)

.control
set num_threads=1
let half = supply / 2

* calibrate RCH and BUSY on the first photon
save v(out) v(vdd) v(xspad.state) v(busy) v(anode)
+ v(xcore.xrecharge.rch)
tran 100p 30n
meas tran onset when v(xspad.state)=0.5 rise=1
meas tran rchrise when v(xcore.xrecharge.rch)=$&half rise=1 from=$&onset
meas tran rchfall when v(xcore.xrecharge.rch)=$&half fall=1 from=$&onset
meas tran outfall when v(out)=$&half fall=1 from=$&onset
meas tran busyfall when v(busy)=$&half fall=1 from=$&onset
let rise = rchrise - onset
let fall = rchfall - onset
let rearm = busyfall - onset
let settled = outfall - onset
echo "train: RCH from $&rise to $&fall s, OUT low at $&settled s, BUSY low at $&rearm s after onset"
let normal = rise * 1e9
set normal = "$&normal"
let points = length(time)
set points = "$&points"

* place a photon in hold-off, early in RCH, in RCH's last 0.2 ns and at re-arm
let tb = 50.01e-9 + 1.5e-9
let tc = 90.01e-9 + rise + 0.1e-9
let td = 130.01e-9 + fall - 0.15e-9
let te = 170.01e-9 + rearm + 0.1e-9
set tb = "$&tb"
set tc = "$&tc"
set td = "$&td"
set te = "$&te"
alterparam tb = $tb
alterparam tc = $tc
alterparam td = $td
alterparam te = $te
reset
tran 100p 215n
let points = $points + length(time)

* restarted hold-off, from the end of the RCH that the photon landed in
* to the next RCH
let restartfall = -1
let restartrise = -1
meas tran restartfall when v(xcore.xrecharge.rch)=$&half fall=1 from=$tc
meas tran restartrise when v(xcore.xrecharge.rch)=$&half rise=1 from=$&restartfall
let restarted = (restartrise - restartfall) * 1e9
if (restartfall gt 0) and (restartrise gt restartfall)
  echo "normal_holdoff_ns = $normal"
  echo "restarted_holdoff_ns = $&restarted"
else
  echo "train: no restarted hold-off after the photon in RCH"
end

* dead time of each photon in RCH, from its own onset
let level = v(anode)[0] + 0.1 * excess
let onset_early = -1
let busy_early = -1
let restored_early = -1
meas tran onset_early when v(xspad.state)=0.5 rise=1 from=$tc
meas tran busy_early when v(busy)=$&half fall=1 from=$&onset_early
meas tran restored_early when v(anode)=$&level fall=last from=$&onset_early to=112.01e-9
if (onset_early gt 0) and (busy_early gt onset_early) and (restored_early gt onset_early)
  let dead_early = (max(busy_early, restored_early) - onset_early) * 1e9
  echo "rch_early_dead_time_ns = $&dead_early"
else
  echo "train: the photon early in RCH gives no complete event"
end
let onset_late = -1
let busy_late = -1
let restored_late = -1
meas tran onset_late when v(xspad.state)=0.5 rise=1 from=$td
meas tran busy_late when v(busy)=$&half fall=1 from=$&onset_late
meas tran restored_late when v(anode)=$&level fall=last from=$&onset_late to=152.01e-9
if (onset_late gt 0) and (busy_late gt onset_late) and (restored_late gt onset_late)
  let dead_late = (max(busy_late, restored_late) - onset_late) * 1e9
  echo "rch_late_dead_time_ns = $&dead_late"
else
  echo "train: the photon late in RCH gives no complete event"
end

* expected counts, window by window
echo "# photon time and expected OUT edges until the next photon" > train.schedule
echo "photon 10.01e-9 1" >> train.schedule
echo "photon 32.01e-9 1" >> train.schedule
echo "photon 50.01e-9 1" >> train.schedule
echo "photon $tb 0" >> train.schedule
echo "photon 72.01e-9 1" >> train.schedule
echo "photon 90.01e-9 1" >> train.schedule
echo "photon $tc 0" >> train.schedule
echo "photon 112.01e-9 1" >> train.schedule
echo "photon 130.01e-9 1" >> train.schedule
echo "photon $td 1" >> train.schedule
echo "photon 152.01e-9 1" >> train.schedule
echo "photon 170.01e-9 1" >> train.schedule
echo "photon $te 1" >> train.schedule
echo "photon 192.01e-9 1" >> train.schedule
set filetype=ascii
write train.raw v(out) v(vdd)

* Report the cost of the run
echo "train: $&points time points (budget 4000), run time on the next line (budget 30 s)"
rusage totalcputime
.endc
.end
