* model: detector trip and delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param wire_anode=0 wire_det=0

* supply through its source resistance
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 2
CVDD vdd 0 100p

* clamp bias from its pin, with the line capacitance
VVCLAMP vclamp_src 0 1.6
RVCLAMP vclamp_src vclamp 1k
CVCLAMP vclamp 0 0.5p

* avalanche behind the SPAD's series resistance, as in the detector's own testbench
VANODE anode_src 0 PWL(0 0 30n 0 30.05n 2.45)
RSERIES anode_src anode 500
CJUNCTION anode 0 0.25p
CWIRE anode 0 0.1p
XCWANODE anode 0 cparasitic c={wire_anode}

* detector
XDUT anode vclamp det vdd 0 det
XCWDET det 0 cparasitic c={wire_det}

* load: the sequencer, armed by a GATE pulse long before the avalanche
VGATE gate_src 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
RGATE gate_src gate 50
VTEND tend 0 0
XLOAD det gate tend vdd vdd 0 q r start out vdd 0 seq

.csparam vdd_level={vdd}
.option noinit

.control
let half = vdd_level / 2

* sweep the anode slowly through the trip
dc VANODE 0.2 0.7 1m
meas dc anode_trip FIND v(anode) WHEN v(det)=$&half RISE=1
meas dc sense_trip FIND v(xdut.sense) WHEN v(det)=$&half RISE=1
set anode_trip = $&anode_trip
set sense_trip = $&sense_trip

* run the avalanche edge
tran 5p 32n 0 10p
meas tran detector TRIG v(anode) VAL=$anode_trip RISE=1 TARG v(det) VAL=$&half RISE=1
meas tran detect TRIG v(anode_src) VAL=1.225 RISE=1 TARG v(det) VAL=$&half RISE=1

* SENSE lags the anode through the clamp, so its slope at the trip is taken against the anode's
let anode_rate = deriv(v(anode))
let sense_rate = deriv(v(xdut.sense))
meas tran anode_slope FIND anode_rate WHEN v(anode)=$anode_trip RISE=1
meas tran sense_slope FIND sense_rate WHEN v(xdut.sense)=$sense_trip RISE=1

* report
let anode_trip_v = $anode_trip
let sense_trip_v = $sense_trip
let sense_transfer = sense_slope / anode_slope
let detector_ns = detector * 1e9
let detect_ns = detect * 1e9
print anode_trip_v sense_trip_v sense_transfer detector_ns detect_ns
.endc
.end
