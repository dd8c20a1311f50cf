* SPAD bench model

* Junction of 80 fF with breakdown at vbd. A photon on PHOTON (1 V pulse)
* latches the avalanche, which conducts (V - vbd) through 1 kOhm and stops
* once that current falls below the 50 uA latching current.
.subckt spad CATHODE ANODE PHOTON
Cj CATHODE ANODE 80f

* latch the avalanche state
* Smooth switching, with no max() or conditionals, keeps Newton iterations
* from toggling the latch when the anode sits at the latching level, which
* stalled the time step in some mismatch samples. The state is bistable, so
* a quenched avalanche stays off when the anode falls again.
Blatch set 0 V = v(PHOTON) + (1 - v(PHOTON)) * 0.5 * (1 + tanh((v(state) - 0.5) / 0.1)) * 0.5 * (1 + tanh((v(CATHODE, ANODE) - vbd - 0.05) / 20m))
Rstate set state 1k
Cstate state 0 5f

* conduct above breakdown only
Bavalanche CATHODE ANODE I = v(state) * (v(CATHODE, ANODE) - vbd) * 0.5 * (1 + tanh((v(CATHODE, ANODE) - vbd) / 5m)) / 1k
.ends spad
