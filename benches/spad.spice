* SPAD bench model

* Junction of 80 fF with breakdown at vbd. A photon on PHOTON (1 V pulse)
* latches the avalanche, which conducts (V - vbd) through 1 kOhm and stops
* once that current falls below the 50 uA latching current.
.subckt spad CATHODE ANODE PHOTON
Cj CATHODE ANODE 80f

* latch the avalanche state
Blatch set 0 V = (v(PHOTON) > 0.5 || (v(state) > 0.5 && v(CATHODE, ANODE) > vbd + 0.05)) ? 1 : 0
Rstate set state 1k
Cstate state 0 5f

* conduct above breakdown only
Bavalanche CATHODE ANODE I = v(state) > 0.5 ? max(v(CATHODE, ANODE) - vbd, 0) / 1k : 0
.ends spad
