* Optical event bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* first photon at 10 ns after a settled start, the others placed by the
* control block from the first dead time, in the far future until then
.param t2=100n t3=110n t4=120n t5=130n t6=140n t7=150n t8=160n
.csparam supply={vdd}
.csparam excess={vex}
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {vbd + vex + vq}
Vib ibset 0 1
Vfire firesrc 0 0
Vho1 ho1src 0 0
Vho0 ho0src 0 0
Vphoton photon 0 pwl(0 0 10n 0 10.02n 1 10.22n 1 10.24n 0
+ {t2} 0 {t2 + 20p} 1 {t2 + 220p} 1 {t2 + 240p} 0
+ {t3} 0 {t3 + 20p} 1 {t3 + 220p} 1 {t3 + 240p} 0
+ {t4} 0 {t4 + 20p} 1 {t4 + 220p} 1 {t4 + 240p} 0
+ {t5} 0 {t5 + 20p} 1 {t5 + 220p} 1 {t5 + 240p} 0
+ {t6} 0 {t6 + 20p} 1 {t6 + 220p} 1 {t6 + 240p} 0
+ {t7} 0 {t7 + 20p} 1 {t7 + 220p} 1 {t7 + 240p} 0
+ {t8} 0 {t8 + 20p} 1 {t8 + 220p} 1 {t8 + 240p} 0)

.control
set num_threads=1
let half = supply / 2

* single event after a settled start
save v(out) v(anode) v(busy) v(xspad.state)
+ v(xcore.xrecharge.rch) i(vvdd) i(vvq) i(vhv)
tran 50p 45n
write event.raw
echo "event: single event done"
let points = length(time)

* onset and armed level
meas tran onset when v(xspad.state)=0.5 rise=1
let armed = v(anode)[0]
let level = armed + 0.1 * excess
meas tran tout when v(out)=$&half rise=1
meas tran tbusy when v(busy)=$&half fall=1 from=$&onset
meas tran trchrise when v(xcore.xrecharge.rch)=$&half rise=1 from=$&onset
meas tran trchfall when v(xcore.xrecharge.rch)=$&half fall=1 from=$&onset
meas tran anode_rch find v(anode) at=$&trchfall
meas tran trestored when v(anode)=$&level fall=last from=$&onset

* supply energy and the charge that the logic returns to VQ
* The avalanche charge leaves the high-voltage source and reaches VQ through
* Mr and Mq, so the logic's own charge is what VQ takes beyond it.
let from = onset - 0.5e-9
let to = onset + 30e-9
meas tran qvdd integ i(vvdd) from=$&from to=$&to
meas tran qvq integ i(vvq) from=$&from to=$&to
meas tran qhv integ i(vhv) from=$&from to=$&to
let trigger = (tout - onset) * 1e12
let single = (max(trestored, tbusy) - onset) * 1e9
let holdoff = trchrise - onset
let energy = -qvdd * supply * 1e12
let logicq = (qvq + qhv) * 1e12
let recharged = -qhv * 1e12
echo "event: single event dead time $&single ns, anode at RCH fall $&anode_rch V"
echo "event: VQ takes $&logicq pC from the logic and $&recharged pC of avalanche charge"

* keep the first run's figures across the resets
set level = "$&level"
set single = "$&single"
set onset = "$&onset"
set trigger = "$&trigger"
set holdoff = "$&holdoff"
set energy = "$&energy"
set vqcharge = "$&logicq"
set half = "$&half"
set points = "$&points"

* events after others
* The second photon comes 0.5 us after the first, then each gap shrinks, so
* the bias line, the hold-off and the timer meet every recovery stage.
let spacing = 1.1 * single * 1e-9
let p2 = 10e-9 + spacing + 0.5e-6
let p3 = p2 + spacing + 50e-9
let p4 = p3 + spacing + 10e-9
let p5 = p4 + spacing + 2e-9
let p6 = p5 + spacing + 0.5e-9
let p7 = p6 + spacing + 0.5e-9
let tstop = p7 + spacing + 2e-9
let p8 = tstop + 1e-9
set photons = ( 10e-9 $&p2 $&p3 $&p4 $&p5 $&p6 $&p7 $&tstop )
alterparam t2 = $&p2
alterparam t3 = $&p3
alterparam t4 = $&p4
alterparam t5 = $&p5
alterparam t6 = $&p6
alterparam t7 = $&p7
alterparam t8 = $&p8
reset
save v(out) v(anode) v(busy) v(xspad.state)
+ v(xcore.xrecharge.rch)
* Step at most 100 ps, so the 0.5 us gap is not walked at the print step.
tran 50p $&tstop 0 100p
echo "event: history run done"
let points = $points + length(time)
set points = "$&points"

* dead time of every event up to the next photon
compose photons values $photons
let worst = $single
let worstonset = $onset
let worstindex = 0
let slowest = $trigger
let holdmin = $holdoff
let holdmax = $holdoff
let index = 1
let measured = 1
while index < 7
  let count = index + 1
  let until = photons[index + 1]
  let onsetk = -1
  let toutk = -1
  let busyk = -1
  let rchk = -1
  let restoredk = -1
  meas tran onsetk when v(xspad.state)=0.5 rise=$&count
  meas tran toutk when v(out)=$half rise=1 from=$&onsetk
  meas tran busyk when v(busy)=$half fall=1 from=$&onsetk
  meas tran rchk when v(xcore.xrecharge.rch)=$half rise=1 from=$&onsetk
  meas tran restoredk when v(anode)=$level fall=last from=$&onsetk to=$&until
  let ok = (onsetk gt 0) and (toutk gt onsetk) and (busyk gt onsetk) and (rchk gt onsetk)
  let ok = ok and (restoredk gt onsetk) and (max(busyk, restoredk) lt until)
  if ok
    let dead = (max(restoredk, busyk) - onsetk) * 1e9
    let hold = rchk - onsetk
    let delay = (toutk - onsetk) * 1e12
    echo "event: photon $&count dead time $&dead ns, trigger delay $&delay ps"
    if dead gt worst
      let worst = dead
      let worstonset = onsetk
      let worstindex = index
    end
    let slowest = max(slowest, delay)
    let holdmin = min(holdmin, hold)
    let holdmax = max(holdmax, hold)
  else
    echo "event: photon $&count gives no complete event"
    let measured = 0
  end
  let index = index + 1
end
let spread = (holdmax - holdmin) / holdmin * 100
let holdmin = holdmin * 1e9
let holdmax = holdmax * 1e9
echo "event: onset to RCH from $&holdmin to $&holdmax ns over the history, $&spread %"
set measured = "$&measured"
set worst = "$&worst"
set slowest = "$&slowest"

* a photon just after the longest dead time must fire
* It takes the place of the photon that followed the longest event, and the
* later ones move past the end of the run.
let tnext = worstonset + worst * 1e-9 + 0.2e-9
let tstop = tnext + 6e-9
let later = tstop + 1e-9
let next = worstindex + 1
let p2 = (1 lt next) * photons[1] + (1 eq next) * tnext + (1 gt next) * (later + 1e-9)
let p3 = (2 lt next) * photons[2] + (2 eq next) * tnext + (2 gt next) * (later + 2e-9)
let p4 = (3 lt next) * photons[3] + (3 eq next) * tnext + (3 gt next) * (later + 3e-9)
let p5 = (4 lt next) * photons[4] + (4 eq next) * tnext + (4 gt next) * (later + 4e-9)
let p6 = (5 lt next) * photons[5] + (5 eq next) * tnext + (5 gt next) * (later + 5e-9)
let p7 = (6 lt next) * photons[6] + (6 eq next) * tnext + (6 gt next) * (later + 6e-9)
let p8 = (7 eq next) * tnext + (7 gt next) * (later + 7e-9)
set count = "$&next"
alterparam t2 = $&p2
alterparam t3 = $&p3
alterparam t4 = $&p4
alterparam t5 = $&p5
alterparam t6 = $&p6
alterparam t7 = $&p7
alterparam t8 = $&p8
reset
save v(out) v(xspad.state)
tran 50p $&tstop 0 100p
let points = $points + length(time)
let count = $count + 1
let onsetnext = -1
let toutnext = -1
meas tran onsetnext when v(xspad.state)=0.5 rise=$&count
meas tran toutnext when v(out)=$half rise=1 from=$&onsetnext
let fired = (toutnext - onsetnext) * 1e12

if $measured and (onsetnext gt 0) and (toutnext gt onsetnext) and (fired lt 1000)
  echo "trigger_delay_ps = $slowest"
  echo "dead_time_ns = $worst"
  echo "energy_pj = $energy"
  echo "vq_charge_pc = $vqcharge"
  echo "event: photon after the longest dead time fired after $&fired ps"
else
  echo "event: a photon gave no complete event or the one after the dead time did not fire"
end

* Report the cost of the three runs
echo "event: $&points time points (budget 16000), run time on the next line (budget 100 s)"
rusage totalcputime
.endc
.end
