* Quiescent current bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


.csparam supply={vdd}
Vvdd vddsrc 0 {vdd}
Vhv hvsrc 0 {vbd + vex + vq}
Vib ibset 0 1
Vfire firesrc 0 0
Vho1 ho1src 0 0
Vho0 ho0src 0 0
Vphoton photon 0 0

.control
set num_threads=1
save i(vvdd) i(vvq) v(anode) v(out) v(busy)
tran 2n 2u

* average supply current, first and second microsecond
meas tran qfirst integ i(vvdd) from=0 to=1u
meas tran qlast integ i(vvdd) from=1u to=2u
meas tran qvq integ i(vvq) from=1u to=2u
meas tran anode_end find v(anode) at=2u
meas tran busy_max max v(busy) from=0 to=2u
meas tran out_max max v(out) from=0 to=2u

let first = -qfirst * 1e12
let last = -qlast * 1e12
let vqlast = qvq * 1e12
let drift = abs(last - first) / last * 100
echo "idle: first microsecond $&first uA, drift $&drift %, anode $&anode_end V"
echo "idle: peak BUSY $&busy_max V, peak OUT $&out_max V"

* hold the figure back unless the current has settled
if drift <= 2
  echo "iq_ua = $&last"
  echo "vq_current_ua = $&vqlast"
else
  echo "idle: current not settled"
end

* Report the cost of the run
let points = length(time)
echo "idle: $&points time points (budget 1500), run time on the next line (budget 10 s)"
rusage totalcputime
.endc
.end
