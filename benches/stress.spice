* Device stress bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* Set the bias levels
.param slew = 5e6
.param hvfull = {vbd + vex + vq}
.param hvtest = {vbd + vq - 3}

* Time the power-up and the optical events
* Each photon in RCH is placed from a shorter run that stops after its own
* primary photon and measures that RCH, because a photon 0.1 ns before RCH
* ends needs RCH as it falls in this run. The default offsets keep both
* photons out of those runs.
.param inrch = 100n
.param lastrch = 100n
.param tsupply = 200n
.param thvon = {tsupply + 2u}
.param thvfull = {thvon + hvfull / slew}
.param toptical = {thvfull + 200n}
.param tlate = {toptical + 500n}
.param tmiddle = {tlate + 500n}

* Time the long hold-off codes
* Code 3 is set while idle, and code 1 replaces it inside the hold-off of the
* photon at tlong, so that event keeps code 3 and the next one runs at code 1.
* Code 2 then replaces code 1 inside the hold-off of the photon at tnext, and
* code 1 replaces code 2 inside that of the photon at tthird. Both swaps come
* 2.5 ns after their photon, after the code is latched and before the code-0
* hold-off ends, where a sampling window open until HXB fell merged the codes.
* Each falling input edge undershoots VSS.
.param tcode3 = {tmiddle + 100n}
.param tlong = {tcode3 + 100n}
.param tcode1 = {tlong + 40n}
.param tnext = {tlong + 250n}
.param tswap = {tnext + 2.5n}
.param tsecond = {tnext + 150n}
.param tthird = {tsecond + 250n}
.param tswapback = {tthird + 2.5n}
.param tfourth = {tthird + 250n}
.param tcode0 = {tfourth + 100n}

* Time the test mode with VHV 3 V below breakdown
.param tlower = {tcode0 + 200n}
.param tlowered = {tlower + (hvfull - hvtest) / slew}
.param tinject = {tlowered + 100n}
.param trefused = {tinject + 150n}

* Time the dark count without bias
* The bias is restored 300 ns after the photon so that the power-down runs in
* the normal order.
.param thvoff = {trefused + 150n}
.param tbiasoff = {thvoff + hvtest / slew + 20n}
.param thvup = {tbiasoff + 50n}
.param tdark = {thvup + hvfull / slew + 200n}
.param tbiason = {tdark + 300n}

* Time the power-down
.param tshutdown = {tbiason + 500n}
.param tsupplyoff = {tshutdown + hvfull / slew + 100n}
.param tstop = {tsupplyoff + tsupply + 300n}

* Pass the times to the control block
.csparam supply={vdd}
.csparam excess={vex}
.csparam toptical={toptical}
.csparam tlate={tlate}
.csparam tmiddle={tmiddle}
.csparam tinject={tinject}
.csparam trefused={trefused}
.csparam tlowered={tlowered}
.csparam thvoff={thvoff}
.csparam tdark={tdark}
.csparam tbiason={tbiason}
.csparam tlong={tlong}
.csparam tnext={tnext}
.csparam tsecond={tsecond}
.csparam tthird={tthird}
.csparam tfourth={tfourth}
.csparam tcode0={tcode0}
.csparam tstop={tstop}

* Drive the supplies, the bias, FIRE and the photons
Vvdd vddsrc 0 pwl(0 0 {tsupply} {vdd} {tsupplyoff} {vdd} {tsupplyoff + tsupply} 0)
Vib ibset 0 pwl(0 0 {tsupply} 1 {tbiasoff} 1 {tbiasoff + 10n} 0 {tbiason} 0 {tbiason + 10n} 1
+ {tsupplyoff} 1 {tsupplyoff + tsupply} 0)
Vhv hvsrc 0 pwl(0 0 {thvon} 0 {thvfull} {hvfull} {tlower} {hvfull} {tlowered} {hvtest}
+ {thvoff} {hvtest} {thvoff + hvtest / slew} 0 {thvup} 0 {thvup + hvfull / slew} {hvfull}
+ {tshutdown} {hvfull} {tshutdown + hvfull / slew} 0)
Vho1 ho1src 0 pwl(0 0 {tcode3} 0 {tcode3 + 150p} {vdd} {tcode1} {vdd} {tcode1 + 150p} -0.2 {tcode1 + 1n} 0
+ {tswap} 0 {tswap + 150p} {vdd} {tswapback} {vdd} {tswapback + 150p} -0.2 {tswapback + 1n} 0)
Vho0 ho0src 0 pwl(0 0 {tcode3} 0 {tcode3 + 150p} {vdd} {tswap} {vdd} {tswap + 150p} -0.2 {tswap + 1n} 0
+ {tswapback} 0 {tswapback + 150p} {vdd} {tcode0} {vdd} {tcode0 + 150p} -0.2 {tcode0 + 1n} 0)
Vfire firesrc 0 pwl(0 0 {tinject} 0 {tinject + 150p} {vdd} {tinject + 20n} {vdd} {tinject + 20.15n} 0
+ {trefused} 0 {trefused + 150p} {vdd} {trefused + 1n} {vdd} {trefused + 1.15n} 0
+ {trefused + 4n} 0 {trefused + 4.15n} {vdd} {trefused + 20n} {vdd} {trefused + 20.15n} 0)
Vphoton photon 0 pwl(0 0
+ {toptical} 0 {toptical + 20p} 1 {toptical + 220p} 1 {toptical + 240p} 0
+ {tlate} 0 {tlate + 20p} 1 {tlate + 220p} 1 {tlate + 240p} 0
+ {tlate + lastrch} 0 {tlate + lastrch + 20p} 1 {tlate + lastrch + 220p} 1 {tlate + lastrch + 240p} 0
+ {tmiddle} 0 {tmiddle + 20p} 1 {tmiddle + 220p} 1 {tmiddle + 240p} 0
+ {tmiddle + inrch} 0 {tmiddle + inrch + 20p} 1 {tmiddle + inrch + 220p} 1 {tmiddle + inrch + 240p} 0
+ {tlong} 0 {tlong + 20p} 1 {tlong + 220p} 1 {tlong + 240p} 0
+ {tnext} 0 {tnext + 20p} 1 {tnext + 220p} 1 {tnext + 240p} 0
+ {tsecond} 0 {tsecond + 20p} 1 {tsecond + 220p} 1 {tsecond + 240p} 0
+ {tthird} 0 {tthird + 20p} 1 {tthird + 220p} 1 {tthird + 240p} 0
+ {tfourth} 0 {tfourth + 20p} 1 {tfourth + 220p} 1 {tfourth + 240p} 0
+ {tdark} 0 {tdark + 20p} 1 {tdark + 220p} 1 {tdark + 240p} 0)

* Resolve the kicks around each event
* Each window, from 1 ns before an event or an input edge, carries a pulse
* train with a corner every 18 ps. After a corner ngspice restarts its step
* at a tenth of the spacing and at most doubles it, so no step inside a
* window exceeds 10 ps, while the idle spans and the slow ramps keep the
* coarse step. FINEWIN marks the windows for the stress script, which
* prints the largest step inside them.
.param fine = 18p
Vfine_optical fine_optical 0 pulse(0 1 {toptical - 1n} {fine} {fine} {fine} {4 * fine} {ceil(25n / (4 * fine))})
Rfine_optical fine_optical 0 1meg
Vfine_late fine_late 0 pulse(0 1 {tlate - 1n} {fine} {fine} {fine} {4 * fine} {ceil(30n / (4 * fine))})
Rfine_late fine_late 0 1meg
Vfine_middle fine_middle 0 pulse(0 1 {tmiddle - 1n} {fine} {fine} {fine} {4 * fine} {ceil(30n / (4 * fine))})
Rfine_middle fine_middle 0 1meg
Vfine_code3 fine_code3 0 pulse(0 1 {tcode3 - 1n} {fine} {fine} {fine} {4 * fine} {ceil(3n / (4 * fine))})
Rfine_code3 fine_code3 0 1meg
Vfine_long fine_long 0 pulse(0 1 {tlong - 1n} {fine} {fine} {fine} {4 * fine} {ceil(150n / (4 * fine))})
Rfine_long fine_long 0 1meg
Vfine_next fine_next 0 pulse(0 1 {tnext - 1n} {fine} {fine} {fine} {4 * fine} {ceil(35n / (4 * fine))})
Rfine_next fine_next 0 1meg
Vfine_second fine_second 0 pulse(0 1 {tsecond - 1n} {fine} {fine} {fine} {4 * fine} {ceil(85n / (4 * fine))})
Rfine_second fine_second 0 1meg
Vfine_third fine_third 0 pulse(0 1 {tthird - 1n} {fine} {fine} {fine} {4 * fine} {ceil(85n / (4 * fine))})
Rfine_third fine_third 0 1meg
Vfine_fourth fine_fourth 0 pulse(0 1 {tfourth - 1n} {fine} {fine} {fine} {4 * fine} {ceil(35n / (4 * fine))})
Rfine_fourth fine_fourth 0 1meg
Vfine_code0 fine_code0 0 pulse(0 1 {tcode0 - 1n} {fine} {fine} {fine} {4 * fine} {ceil(3n / (4 * fine))})
Rfine_code0 fine_code0 0 1meg
Vfine_inject fine_inject 0 pulse(0 1 {tinject - 1n} {fine} {fine} {fine} {4 * fine} {ceil(35n / (4 * fine))})
Rfine_inject fine_inject 0 1meg
Vfine_refused fine_refused 0 pulse(0 1 {trefused - 1n} {fine} {fine} {fine} {4 * fine} {ceil(35n / (4 * fine))})
Rfine_refused fine_refused 0 1meg
Vfine_biasoff fine_biasoff 0 pulse(0 1 {tbiasoff - 1n} {fine} {fine} {fine} {4 * fine} {ceil(15n / (4 * fine))})
Rfine_biasoff fine_biasoff 0 1meg
Vfine_dark fine_dark 0 pulse(0 1 {tdark - 1n} {fine} {fine} {fine} {4 * fine} {ceil(25n / (4 * fine))})
Rfine_dark fine_dark 0 1meg
Vfine_biason fine_biason 0 pulse(0 1 {tbiason - 1n} {fine} {fine} {fine} {4 * fine} {ceil(30n / (4 * fine))})
Rfine_biason fine_biason 0 1meg
Vfinewin finewin 0 pwl(0 0
+ {toptical - 1n} 0 {toptical - 1n + 1p} 1 {toptical - 1n + 25n - 1p} 1 {toptical - 1n + 25n} 0
+ {tlate - 1n} 0 {tlate - 1n + 1p} 1 {tlate - 1n + 30n - 1p} 1 {tlate - 1n + 30n} 0
+ {tmiddle - 1n} 0 {tmiddle - 1n + 1p} 1 {tmiddle - 1n + 30n - 1p} 1 {tmiddle - 1n + 30n} 0
+ {tcode3 - 1n} 0 {tcode3 - 1n + 1p} 1 {tcode3 - 1n + 3n - 1p} 1 {tcode3 - 1n + 3n} 0
+ {tlong - 1n} 0 {tlong - 1n + 1p} 1 {tlong - 1n + 150n - 1p} 1 {tlong - 1n + 150n} 0
+ {tnext - 1n} 0 {tnext - 1n + 1p} 1 {tnext - 1n + 35n - 1p} 1 {tnext - 1n + 35n} 0
+ {tsecond - 1n} 0 {tsecond - 1n + 1p} 1 {tsecond - 1n + 85n - 1p} 1 {tsecond - 1n + 85n} 0
+ {tthird - 1n} 0 {tthird - 1n + 1p} 1 {tthird - 1n + 85n - 1p} 1 {tthird - 1n + 85n} 0
+ {tfourth - 1n} 0 {tfourth - 1n + 1p} 1 {tfourth - 1n + 35n - 1p} 1 {tfourth - 1n + 35n} 0
+ {tcode0 - 1n} 0 {tcode0 - 1n + 1p} 1 {tcode0 - 1n + 3n - 1p} 1 {tcode0 - 1n + 3n} 0
+ {tinject - 1n} 0 {tinject - 1n + 1p} 1 {tinject - 1n + 35n - 1p} 1 {tinject - 1n + 35n} 0
+ {trefused - 1n} 0 {trefused - 1n + 1p} 1 {trefused - 1n + 35n - 1p} 1 {trefused - 1n + 35n} 0
+ {tbiasoff - 1n} 0 {tbiasoff - 1n + 1p} 1 {tbiasoff - 1n + 15n - 1p} 1 {tbiasoff - 1n + 15n} 0
+ {tdark - 1n} 0 {tdark - 1n + 1p} 1 {tdark - 1n + 25n - 1p} 1 {tdark - 1n + 25n} 0
+ {tbiason - 1n} 0 {tbiason - 1n + 1p} 1 {tbiason - 1n + 30n - 1p} 1 {tbiason - 1n + 30n} 0)
Rfinewin finewin 0 1meg

.control
set num_threads=1
set filetype=ascii

* Save every MOS terminal
* 'save all' would add three inner body nodes per device and triple the raw
* file. The list is saved again after the reset, which clears it.
set nodes = ( anode out photon firesrc vddsrc hvsrc ibset hv xspad.state
+ vdd vq fire ibias finewin
+ busy vbn vbq vbp ho1src ho0src ho1 ho0
+ xcore.vs xcore.det xcore.hxb xcore.extend xcore.extendb xcore.sinkon
+ xcore.xquench.k0 xcore.xquench.k1 xcore.xquench.k2 xcore.xquench.k3
+ xcore.xquench.nq
+ xcore.xdiscriminator.detn xcore.xdiscriminator.n1
+ xcore.xrecharge.n11 xcore.xrecharge.n20 xcore.xrecharge.nr
+ xcore.xrecharge.f xcore.xrecharge.fb xcore.xrecharge.nfa xcore.xrecharge.nkd xcore.xrecharge.ne
+ xcore.xrecharge.n22 xcore.xrecharge.nramp
+ xcore.xrecharge.held xcore.xrecharge.heldn
+ xcore.xrecharge.n10 xcore.xrecharge.n12 xcore.xrecharge.detb
+ xcore.xrecharge.busyn
+ xcore.xrecharge.hold xcore.xrecharge.nstarve
+ xcore.xrecharge.hx
+ xcore.xrecharge.kramp
+ xcore.xrecharge.nk xcore.xrecharge.kx xcore.xrecharge.nw
+ xcore.xrecharge.n40 xcore.xrecharge.n42 xcore.xrecharge.rch
+ xcore.xrecharge.hxc
+ xcore.xlong.nonzero xcore.xlong.nsk xcore.xlong.window xcore.xlong.nsd xcore.xlong.n7 xcore.xlong.n9
+ xcore.xlong.code1 xcore.xlong.x1 xcore.xlong.y1
+ xcore.xlong.code0 xcore.xlong.x0 xcore.xlong.y0
+ xcore.xlong.bit1 xcore.xlong.bit0 xcore.xlong.zero xcore.xlong.n16
+ xcore.xlong.start xcore.xlong.n22
+ xcore.startb xcore.xlong.threeb xcore.xlong.one
+ xcore.xlong.n25 xcore.xlong.n27 xcore.xlong.n29 xcore.xlong.n31
+ xcore.xlong.select2b xcore.xlong.select1b
+ xcore.xlong.drain1 xcore.xlong.drain2 xcore.xlong.drain3
+ xcore.xlong.ramp xcore.xlong.rampb xcore.xlong.done
+ xcore.xlong.n34
+ xinjector.firec xinjector.firex xinjector.firei xinjector.fireb
+ xinjector.dly1 xinjector.dly2 xinjector.dly3 xinjector.firedb
+ xinjector.busyx xinjector.p xinjector.busyc xinjector.acc
+ xinjector.accp xinjector.setb xinjector.setn1 xinjector.setn2
+ xinjector.rstb xinjector.s2 xinjector.rstn1 xinjector.rstp
+ xinjector.px xinjector.pxn xinjector.pn xinjector.pb xinjector.rg
+ xinjector.s2b xinjector.s2n xinjector.s2p xinjector.plb xinjector.hn
+ xinjector.hold xinjector.hnp xinjector.holdp xinjector.holdn
+ xinjector.holds xinjector.hs xinjector.hsp xinjector.ret
+ xinjector.retp xinjector.retn xinjector.plate )
save $nodes

* Place the photon late in RCH from a run up to the primary photon at tlate
let tcalibrate = tlate + 60e-9
tran 1n $&tcalibrate
let points = length(time)
set points = "$&points"
let half = supply / 2
let rise = -1
let fall = -1
meas tran rise when v(xcore.xrecharge.rch)=$&half rise=1 from=$&tlate
meas tran fall when v(xcore.xrecharge.rch)=$&half fall=1 from=$&tlate
let measured = (rise gt 0) * (fall gt rise)
if measured
  let late = fall - 0.1e-9 - tlate
  let rchstart = (rise - tlate) * 1e9
  let rchend = (fall - tlate) * 1e9
  echo "stress: RCH from $&rchstart to $&rchend ns after the primary photon at tlate"
  let mark = tlate + late - 50e-12
  set fromlate = "$&mark"
  alterparam lastrch = $&late
  reset
  save $nodes

  * Place the photon in mid RCH from a run up to the primary photon at tmiddle
  let tcalibrate = tmiddle + 60e-9
  tran 1n $&tcalibrate
  let points = $points + length(time)
  set points = "$&points"
  let half = supply / 2
  let rise = -1
  let fall = -1
  meas tran rise when v(xcore.xrecharge.rch)=$&half rise=1 from=$&tmiddle
  meas tran fall when v(xcore.xrecharge.rch)=$&half fall=1 from=$&tmiddle
  let measured = (rise gt 0) * (fall gt rise)
end

if measured
  let middle = (rise + fall) / 2 - tmiddle
  let rchstart = (rise - tmiddle) * 1e9
  let rchend = (fall - tmiddle) * 1e9
  echo "stress: RCH from $&rchstart to $&rchend ns after the primary photon at tmiddle"
  let mark = tmiddle + middle - 50e-12
  set frommiddle = "$&mark"
  alterparam inrch = $&middle
  reset
  save $nodes

  * Run the whole sequence
  tran 1n $&tstop
  write stress.raw
  listing e > stress.lst
  let points = $points + length(time)
  set points = "$&points"

  * Report where the photons in RCH landed
  let half = supply / 2
  meas tran riselate when v(xcore.xrecharge.rch)=$&half rise=1 from=$&tlate
  meas tran falllate when v(xcore.xrecharge.rch)=$&half fall=1 from=$&tlate
  meas tran hitlate when v(xspad.state)=0.5 rise=1 from=$fromlate
  meas tran risemiddle when v(xcore.xrecharge.rch)=$&half rise=1 from=$&tmiddle
  meas tran fallmiddle when v(xcore.xrecharge.rch)=$&half fall=1 from=$&tmiddle
  meas tran hitmiddle when v(xspad.state)=0.5 rise=1 from=$frommiddle
  let after = (hitlate - riselate) * 1e9
  let before = (falllate - hitlate) * 1e9
  echo "stress: photon late in RCH lands $&after ns after RCH rise and $&before ns before its fall"
  let after = (hitmiddle - risemiddle) * 1e9
  let before = (fallmiddle - hitmiddle) * 1e9
  echo "stress: photon in mid RCH lands $&after ns after RCH rise and $&before ns before its fall"

  * Report the injections
  meas tran outinject when v(out)=$&half rise=1 from=$&tinject
  meas tran plateinject max v(xinjector.plate) from=$&tinject to=$&trefused
  let delay = (outinject - tinject) * 1e9
  echo "stress: injection lifts the plate to $&plateinject V and trips OUT $&delay ns after FIRE"
  let edge = trefused + 4.1e-9
  meas tran busyedge find v(busy) at=$&edge
  echo "stress: second FIRE edge arrives with BUSY at $&busyedge V"

  * Report the lowest anode, VS and plate in test mode
  meas tran lowanode min v(anode) from=$&tlowered to=$&thvoff
  meas tran lowvs min v(xcore.vs) from=$&tlowered to=$&thvoff
  meas tran lowplate min v(xinjector.plate) from=$&tlowered to=$&thvoff
  echo "low_anode_test_v = $&lowanode"
  echo "low_vs_test_v = $&lowvs"
  echo "low_plate_test_v = $&lowplate"

  * Report the dark count without bias
  * Only the bias line's leakage through Ribias feeds the mirror then.
  meas tran vbqdark find v(vbq) at=$&tdark
  meas tran anodedark find v(anode) at=$&tbiason
  meas tran busydark find v(busy) at=$&tbiason
  echo "stress: without bias VBQ is $&vbqdark V, and after a dark count the anode is at $&anodedark V and BUSY at $&busydark V"

  * Report the events around the code changes
  * Each event ends when BUSY falls and the anode is back within 10 % of the
  * excess bias, whichever comes later, and is searched until the next one.
  let before = tlong - 5e-9
  meas tran armedlong find v(anode) at=$&before
  let level = armedlong + 0.1 * excess
  compose starts values $&tlong $&tnext $&tsecond $&tthird $&tfourth $&tcode0
  let dead = vector(5)
  let complete = 1
  let event = 0
  while event < 5
    let start = starts[event]
    let until = starts[event + 1]
    let busylow = -1
    let restored = -1
    meas tran busylow when v(busy)=$&half fall=1 from=$&start
    meas tran restored when v(anode)=$&level fall=last from=$&start to=$&until
    if (busylow gt start) and (restored gt start) and (busylow lt until)
      let dead[event] = (max(busylow, restored) - start) * 1e9
    else
      let number = event + 1
      echo "stress: event $&number of the code changes gives no complete dead time"
      let complete = 0
    end
    let event = event + 1
  end
  if complete
    let atlong = dead[0]
    let atnext = dead[1]
    let atsecond = dead[2]
    let atthird = dead[3]
    let atfourth = dead[4]
    echo "stress: code changed from 3 to 1 inside a hold-off, dead time $&atlong ns, next event $&atnext ns"
    echo "stress: code changed from 1 to 2 inside a hold-off, dead time $&atnext ns, next event $&atsecond ns"
    echo "stress: code changed from 2 to 1 inside a hold-off, dead time $&atthird ns, next event $&atfourth ns"
    echo "code_change_dead_time_ns = $&atlong"
    echo "code_change_next_dead_time_ns = $&atnext"
    echo "code_one_to_two_dead_time_ns = $&atnext"
    echo "code_one_to_two_next_dead_time_ns = $&atsecond"
    echo "code_two_to_one_dead_time_ns = $&atthird"
    echo "code_two_to_one_next_dead_time_ns = $&atfourth"
  end
else
  echo "stress: no RCH pulse after a primary photon"
end

* Report the cost of the runs
echo "stress: $points time points (budget 260000), run time on the next line (budget 700 s)"
rusage totalcputime
.endc
.end
