* SPAD bench model
* Photon input PHOTON is a 0/1 V pulse. The avalanche starts on its edge only above breakdown,
* and holds while its current exceeds the latching current.
.subckt spad CATHODE ANODE PHOTON vbd=10 rs=500 cj=0.25p cwire=0.1p ilatch=100u idark=1n tedge=20p

* junction and anode wiring
CJ CATHODE ANODE {cj}
CWIRE ANODE 0 {cwire}

* avalanche state, held above the latching current
BSTATE state 0 V = ((v(PHOTON) > 0.5 || v(held) > 0.5) && (v(CATHODE, ANODE) > vbd + ilatch*rs)) ? 1 : 0
RSTATE state held 1k
CSTATE held 0 {tedge/1k}

* avalanche current through the series resistance
BAVAL CATHODE ANODE I = v(held) * max(v(CATHODE, ANODE) - vbd, 0) / rs

* dark current
IDARK CATHODE ANODE {idark}
.ends spad
