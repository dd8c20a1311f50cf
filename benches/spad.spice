* SPAD bench model

* Junction of 80 fF with breakdown at vbd. A photon on PHOTON (1 V pulse)
* latches the avalanche, which conducts (V - vbd) through 1 kOhm and stops
* once that current falls below the 50 uA latching current.
.subckt spad CATHODE ANODE PHOTON
Cj CATHODE ANODE 80f

* latch the avalanche state
* Smooth switching keeps Newton iterations from toggling the latch when the
* anode sits at the latching level, which stalled the time step.
Blatch set 0 V = max(v(PHOTON), v(state) * 0.5 * (1 + tanh((v(CATHODE, ANODE) - vbd - 0.05) / 2m)))
Rstate set state 1k
Cstate state 0 5f

* conduct above breakdown only
Bavalanche CATHODE ANODE I = v(state) * max(v(CATHODE, ANODE) - vbd, 0) / 1k
.ends spad
