* Photon train bench at hold-off code 3
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* case photons, placed after a calibration event
.param tb=2u tc=2.1u td=2.2u te=2.3u tf=2.4u tg=2.5u th=2.6u
.csparam supply={vdd}
.csparam excess={vex}
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {vbd + vex + vq}
Vib ibset 0 1
Vfire firesrc 0 0
Vho1 ho1src 0 {vdd}
Vho0 ho0src 0 {vdd}
Vphoton photon 0 pwl(0 0
+ 10n 0 10.02n 1 10.22n 1 10.24n 0
+ {tb} 0 {tb + 20p} 1 {tb + 220p} 1 {tb + 240p} 0
+ {tc} 0 {tc + 20p} 1 {tc + 220p} 1 {tc + 240p} 0
+ {td} 0 {td + 20p} 1 {td + 220p} 1 {td + 240p} 0
+ {te} 0 {te + 20p} 1 {te + 220p} 1 {te + 240p} 0
+ {tf} 0 {tf + 20p} 1 {tf + 220p} 1 {tf + 240p} 0
+ {tg} 0 {tg + 20p} 1 {tg + 220p} 1 {tg + 240p} 0
+ {th} 0 {th + 20p} 1 {th + 220p} 1 {th + 240p} 0)

.control
set num_threads=1
let half = supply / 2

* calibrate RCH and BUSY on the first photon
save v(out) v(vdd) v(xspad.state) v(busy) v(anode)
+ v(xcore.xrecharge.rch)
tran 100p 200n
meas tran onset when v(xspad.state)=0.5 rise=1
meas tran rchrise when v(xcore.xrecharge.rch)=$&half rise=1 from=$&onset
meas tran rchfall when v(xcore.xrecharge.rch)=$&half fall=1 from=$&onset
meas tran busyfall when v(busy)=$&half fall=1 from=$&onset
let rise = rchrise - onset
let fall = rchfall - onset
let rearm = busyfall - onset
let spacing = 1.1 * rearm + 5e-9
echo "train_long: RCH from $&rise to $&fall s, BUSY low at $&rearm s after onset"
let normal = rise * 1e9
set normal = "$&normal"
let points = length(time)
set points = "$&points"

* place a photon late in the long hold-off, one after the next event, one
* early in RCH, which restarts the hold-off, one after the restarted event,
* one in RCH's last 0.15 ns, one after that event and one at re-arm
let tb = 10.01e-9 + rise - 2e-9
let tc = 10.01e-9 + spacing
let td = tc + rise + 0.1e-9
let te = tc + fall + spacing
let tf = te + fall - 0.15e-9
let tg = tf + spacing
set tb = "$&tb"
set tc = "$&tc"
set td = "$&td"
set te = "$&te"
set tf = "$&tf"
set tg = "$&tg"
alterparam tb = $tb
alterparam tc = $tc
alterparam td = $td
alterparam te = $te
alterparam tf = $tf
alterparam tg = $tg

* place the photon at re-arm from the re-arm of the event that it follows
* The photon at tf restarts a whole hold-off, so the event at tg starts soon
* after that one ends, and the long timer's bias, still recovering, makes it
* end later than the first event. A run up to the end of the event at tg,
* with the last photon beyond it, measures that event's own re-arm.
let tcheck = tg + spacing
let tfar = tcheck + 10e-9
set rearm = "$&rearm"
set spacing = "$&spacing"
alterparam th = $&tfar
reset
save v(busy) v(xspad.state)
tran 100p $&tcheck
let points = $points + length(time)
set points = "$&points"
let onsetg = -1
let busyg = -1
meas tran onsetg when v(xspad.state)=0.5 rise=1 from=$tg
meas tran busyg when v(busy)=$&half fall=1 from=$&onsetg
if (onsetg gt 0) and (busyg gt onsetg)
  let rearmg = (busyg - onsetg) * 1e9
  let later = rearmg - $rearm * 1e9
  echo "train_long: the event at tg re-arms $&rearmg ns after its onset, $&later ns after the first"
  let th = busyg + 0.1e-9
else
  echo "train_long: the event at tg does not re-arm before the next photon"
  let th = $tg + $rearm + 0.1e-9
end
let tstop = th + $spacing + 5e-9
set th = "$&th"
alterparam th = $th
reset
save v(out) v(vdd) v(xcore.xrecharge.rch) v(xspad.state) v(busy) v(anode)
tran 100p $&tstop
let points = $points + length(time)

* restarted hold-off, from the end of the RCH that the photon landed in to
* the next RCH
let restartfall = -1
let restartrise = -1
meas tran restartfall when v(xcore.xrecharge.rch)=$&half fall=1 from=$td
meas tran restartrise when v(xcore.xrecharge.rch)=$&half rise=1 from=$&restartfall
let restarted = (restartrise - restartfall) * 1e9
if (restartfall gt 0) and (restartrise gt restartfall)
  echo "normal_holdoff_ns = $normal"
  echo "restarted_holdoff_ns = $&restarted"
else
  echo "train_long: no restarted hold-off after the photon in RCH"
end

* dead time of each photon in RCH, from its own onset
let level = v(anode)[0] + 0.1 * excess
let onset_early = -1
let busy_early = -1
let restored_early = -1
meas tran onset_early when v(xspad.state)=0.5 rise=1 from=$td
meas tran busy_early when v(busy)=$&half fall=1 from=$&onset_early
meas tran restored_early when v(anode)=$&level fall=last from=$&onset_early to=$te
if (onset_early gt 0) and (busy_early gt onset_early) and (restored_early gt onset_early)
  let dead_early = (max(busy_early, restored_early) - onset_early) * 1e9
  echo "rch_early_dead_time_ns = $&dead_early"
else
  echo "train_long: the photon early in RCH gives no complete event"
end
let onset_late = -1
let busy_late = -1
let restored_late = -1
meas tran onset_late when v(xspad.state)=0.5 rise=1 from=$tf
meas tran busy_late when v(busy)=$&half fall=1 from=$&onset_late
meas tran restored_late when v(anode)=$&level fall=last from=$&onset_late to=$tg
if (onset_late gt 0) and (busy_late gt onset_late) and (restored_late gt onset_late)
  let dead_late = (max(busy_late, restored_late) - onset_late) * 1e9
  echo "rch_late_dead_time_ns = $&dead_late"
else
  echo "train_long: the photon late in RCH gives no complete event"
end

* expected counts, window by window
echo "# photon time and expected OUT edges until the next photon" > train.schedule
echo "photon 10.01e-9 1" >> train.schedule
echo "photon $tb 0" >> train.schedule
echo "photon $tc 1" >> train.schedule
echo "photon $td 0" >> train.schedule
echo "photon $te 1" >> train.schedule
echo "photon $tf 1" >> train.schedule
echo "photon $tg 1" >> train.schedule
echo "photon $th 1" >> train.schedule
set filetype=ascii
write train.raw v(out) v(vdd)

* Report the cost of the run
echo "train_long: $&points time points (budget 23000), run time on the next line (budget 150 s)"
rusage totalcputime
.endc
.end
