* SPAD bench model
* Photon input PHOTON is a 0/1 V pulse. The avalanche starts on its edge only above breakdown,
* and holds while its current exceeds the latching current.
.subckt spad CATHODE ANODE PHOTON vbd=10 rs=500 cj=0.25p cwire=0.1p ilatch=100u idark=1n tedge=20p

* junction and anode wiring
CJ CATHODE ANODE {cj}
CWIRE ANODE 0 {cwire}

* avalanche state, held above the latching current
* Once the current has fallen below the latching current the avalanche is over and only a new photon
* starts another: held must be near 1 to keep the state, so the anode's own step when the current stops
* cannot latch it again. Each threshold is a tanh step (20 mV on the logic levels, 2 mV on the diode
* voltage, 4 uA of avalanche current) rather than a hard comparison, so that the state has no
* discontinuity for the solver to stop on.
BSTATE state 0 V = max(0.5*(1 + tanh((v(PHOTON) - 0.5)/0.02)), 0.5*(1 + tanh((v(held) - 0.9)/0.02)))
+ * 0.5*(1 + tanh((v(CATHODE, ANODE) - vbd - ilatch*rs)/0.002))
RSTATE state held 1k
CSTATE held 0 {tedge/1k}

* avalanche current through the series resistance
BAVAL CATHODE ANODE I = v(held) * max(v(CATHODE, ANODE) - vbd, 0) / rs

* dark current
IDARK CATHODE ANODE {idark}
.ends spad
