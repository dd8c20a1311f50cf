* Power-up sequence bench
.include $ROOT/benches/spad.spice
.include $ROOT/benches/fixture.spice


* VDD and IBIAS first, VHV at 5 V/us after 2 us, photon 200 ns after full bias
.param vhv={vbd + vex + vq}
.param tsupply=200n
.param thv={tsupply + 2u}
.param tfull={thv + vhv / 5e6}
.param tphoton={tfull + 200n}
.csparam supply={vdd}
.csparam excess={vex}
.csparam thv={thv}
.csparam tfull={tfull}
.csparam tphoton={tphoton}
Vvdd vddsrc 0 pwl(0 0 {tsupply} {vdd})
Vib ibset 0 pwl(0 0 {tsupply} 1)
Vhv hvsrc 0 pwl(0 0 {thv} 0 {tfull} {vhv})
Vfire firesrc 0 0
Vho1 ho1src 0 0
Vho0 ho0src 0 0
Vphoton photon 0 pwl(0 0 {tphoton} 0 {tphoton + 20p} 1 {tphoton + 220p} 1 {tphoton + 240p} 0)

.control
set num_threads=1
save v(out) v(anode) v(vq) v(vdd) v(xcore.vs) v(busy)
+ v(xspad.state)
let tstop = tphoton + 40e-9
tran 1n $&tstop

* preset the event times, so that a failed measure is seen
let half = supply / 2
let onset = -1
let tout = -1
let tbusy = -1
let tearly = -1

* peaks and levels before the photon
meas tran out_early max v(out) from=0 to=$&tphoton
meas tran out_biased max v(out) from=$&thv to=$&tphoton
meas tran anode_ramp max v(anode) from=$&thv to=$&tfull
meas tran vs_ramp max v(xcore.vs) from=$&thv to=$&tfull
meas tran anode_armed find v(anode) at=$&tphoton
meas tran vq_armed find v(vq) at=$&tphoton
echo "startup: highest ANODE during the VHV ramp $&anode_ramp V"
echo "startup: highest VS during the VHV ramp $&vs_ramp V"
echo "startup: anode $&anode_armed V at the photon, VQ $&vq_armed V"

* photon response
meas tran onset when v(xspad.state)=0.5 rise=1 from=$&tphoton
if onset > 0
  meas tran tout when v(out)=$&half rise=1 from=$&onset
  meas tran tbusy when v(busy)=$&half fall=1 from=$&onset
end

* judge each condition
let armed = 1
* OUT may pulse while VDD itself ramps, because VS rises with the cascode's
* gate before the bias exists. A readout on the same supply cannot count then,
* so only edges from the start of the VHV ramp are judged.
if out_early >= half
  meas tran tearly when v(out)=$&half rise=1
  meas tran vdd_early find v(vdd) when v(out)=$&half rise=1
  let early = tearly * 1e9
  echo "startup: OUT pulsed during the VDD ramp at $&early ns with VDD at $&vdd_early V, peak $&out_early V"
end
if out_biased >= half
  echo "startup: OUT rose after the start of the VHV ramp, peak $&out_biased V"
  let armed = 0
end
if abs(anode_armed - vq_armed) > 0.1 * excess
  echo "startup: anode not at VQ before the photon"
  let armed = 0
end
if onset < 0
  echo "startup: no avalanche onset after the photon"
  let armed = 0
else
  if tout < 0
    echo "startup: OUT did not rise after the photon"
    let armed = 0
  else
    let delay = (tout - onset) * 1e12
    echo "startup: OUT rose $&delay ps after the onset"
    if delay > 1000
      echo "startup: OUT rose later than 1 ns after the onset"
      let armed = 0
    end
  end
  if tbusy < 0
    echo "startup: BUSY did not fall after the photon"
    let armed = 0
  else
    let busy = (tbusy - onset) * 1e9
    echo "startup: BUSY fell $&busy ns after the onset"
    if busy > 20
      echo "startup: BUSY fell later than 20 ns after the onset"
      let armed = 0
    end
  end
end
echo "armed = $&armed"

* Report the cost of the run
let points = length(time)
echo "startup: $&points time points (budget 9000), run time on the next line (budget 50 s)"
rusage totalcputime
.endc
.end
