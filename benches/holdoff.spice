* Hold-off code bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* code 0 until ta, then 1, 2 from tb and 3 from tc
* The first run holds each code for 0.6 us to take the idle current, and the
* second places one optical event in each code.
.param ta=0.6u tb=1.2u tc=1.8u
.param t0=10u t1=10u t2=10u t3=10u
.csparam supply={vdd}
.csparam excess={vex}
.csparam breakdown={vbd}
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {vbd + vex + vq}
Vib ibset 0 1
Vfire firesrc 0 0
Vho1 ho1src 0 pwl(0 0 {tb} 0 {tb + 100p} {vdd})
Vho0 ho0src 0 pwl(0 0 {ta} 0 {ta + 100p} {vdd} {tb} {vdd} {tb + 100p} 0 {tc} 0 {tc + 100p} {vdd})
Vphoton photon 0 pwl(0 0
+ {t0} 0 {t0 + 20p} 1 {t0 + 220p} 1 {t0 + 240p} 0
+ {t1} 0 {t1 + 20p} 1 {t1 + 220p} 1 {t1 + 240p} 0
+ {t2} 0 {t2 + 20p} 1 {t2 + 220p} 1 {t2 + 240p} 0
+ {t3} 0 {t3 + 20p} 1 {t3 + 220p} 1 {t3 + 240p} 0)

.control
set num_threads=1
let half = supply / 2

* idle current at each code, last 0.3 us of each 0.6 us
save i(vvdd) v(busy)
tran 2n 2.4u
meas tran q0 integ i(vvdd) from=0.3u to=0.6u
meas tran q1 integ i(vvdd) from=0.9u to=1.2u
meas tran q2 integ i(vvdd) from=1.5u to=1.8u
meas tran q3 integ i(vvdd) from=2.1u to=2.4u
meas tran busy_max max v(busy) from=0 to=2.4u
let iq0 = -q0 / 0.3e-6 * 1e6
let iq1 = -q1 / 0.3e-6 * 1e6
let iq2 = -q2 / 0.3e-6 * 1e6
let iq3 = -q3 / 0.3e-6 * 1e6
echo "holdoff: idle current $&iq0, $&iq1, $&iq2, $&iq3 uA at codes 0 to 3, peak BUSY $&busy_max V"
set iq0 = "$&iq0"
set iq1 = "$&iq1"
set iq2 = "$&iq2"
set iq3 = "$&iq3"
set busyidle = "$&busy_max"
let points = length(time)
set points = "$&points"

* one optical event at each code, the code changed while idle
alterparam ta = 30n
alterparam t0 = 10n
alterparam t1 = 50n
alterparam tb = 90n
alterparam t2 = 110n
alterparam tc = 200n
alterparam t3 = 220n
reset
save v(anode) v(busy) v(hv) v(xspad.state) v(xcore.xrecharge.rch)
tran 50p 380n
let points = $points + length(time)
echo "holdoff: event run done"

* dead time as the event bench takes it, excess bias when RCH starts
let armed = v(anode)[0]
let level = armed + 0.1 * excess
set level = "$&level"
compose photons values 10e-9 50e-9 110e-9 220e-9 380e-9
let dead = vector(4)
let excessrch = vector(4)
let measured = 1
let code = 0
while code < 4
  let count = code + 1
  let until = photons[code + 1]
  let onsetk = -1
  let busyk = -1
  let rchk = -1
  let restoredk = -1
  meas tran onsetk when v(xspad.state)=0.5 rise=$&count
  meas tran busyk when v(busy)=$&half fall=1 from=$&onsetk
  meas tran rchk when v(xcore.xrecharge.rch)=$&half rise=1 from=$&onsetk
  meas tran restoredk when v(anode)=$level fall=last from=$&onsetk to=$&until
  let ok = (onsetk gt 0) and (busyk gt onsetk) and (rchk gt onsetk) and (restoredk gt onsetk)
  let ok = ok and (max(busyk, restoredk) lt until)
  if ok
    meas tran anoderch find v(anode) at=$&rchk
    meas tran hvrch find v(hv) at=$&rchk
    let dead[code] = (max(restoredk, busyk) - onsetk) * 1e9
    let excessrch[code] = (hvrch - anoderch - breakdown) / excess * 100
    let hold = (rchk - onsetk) * 1e9
    echo "holdoff: code $&code onset to RCH $&hold ns, anode at RCH start $&anoderch V"

    * drift of the anode through the hold-off, from its peak
    let from = onsetk + 2e-9
    meas tran anodepeak max v(anode) from=$&from to=$&rchk
    let drift = (anodepeak - anoderch) * 1e3
    echo "holdoff: code $&code anode falls $&drift mV from its peak until RCH starts"
  else
    echo "holdoff: code $&code gives no complete event"
    let measured = 0
  end
  let code = code + 1
end

if measured
  let order = (dead[0] lt dead[1]) and (dead[1] lt dead[2]) and (dead[2] lt dead[3])
  let dead0 = dead[0]
  let dead1 = dead[1]
  let dead2 = dead[2]
  let dead3 = dead[3]
  let excess1 = excessrch[1]
  let excess2 = excessrch[2]
  let excess3 = excessrch[3]
  echo "dead_time_code0_ns = $&dead0"
  echo "dead_time_code1_ns = $&dead1"
  echo "dead_time_code2_ns = $&dead2"
  echo "dead_time_code3_ns = $&dead3"
  echo "excess_rch_pct_code1 = $&excess1"
  echo "excess_rch_pct_code2 = $&excess2"
  echo "excess_rch_pct_code3 = $&excess3"
  echo "holdoff_order = $&order"
end
if $busyidle lt $&half
  echo "iq_code0_ua = $iq0"
  echo "iq_code1_ua = $iq1"
  echo "iq_code2_ua = $iq2"
  echo "iq_code3_ua = $iq3"
else
  echo "holdoff: BUSY rose while idle"
end

* Report the cost of the run
echo "holdoff: $&points time points (budget 12000), run time on the next line (budget 70 s)"
rusage totalcputime
.endc
.end
