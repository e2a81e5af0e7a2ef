* det: anode edge to DET

* supplies through their source resistance
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 2
CVDD vdd 0 100p

* clamp bias from its pin, with the line capacitance
VVCLAMP vclamp_src 0 1.6
RVCLAMP vclamp_src vclamp 1k
CVCLAMP vclamp 0 0.5p

* avalanche behind the SPAD's series resistance
* The source stands for the SPAD and the switch together: a 50 ps avalanche edge to 2.45 V, the quench
* to VDDH, and the reset back to ground over 1 ns.
VANODE anode_src 0 PWL(0 0 30n 0 30.05n 2.45 33n 2.45 33.3n {vddh} 38n {vddh} 39n 0)
RSERIES anode_src anode 500
CJUNCTION anode 0 0.25p
CWIRE anode 0 0.1p
XCWANODE anode 0 cparasitic c=8f

* detector
XDUT anode vclamp det vdd 0 det
XCWDET det 0 cparasitic c=3f

* load: the sequencer itself
* A GATE pulse arms it well before the avalanche, and a TEND pulse ends its hold before the reset, so
* that its DET inputs are in their pixel states at each DET edge. The avalanche waits until Qd has
* fallen, as in an armed pixel, because DET rises about 6% sooner while Qd is still high.
* The schematic is included for the detector's own configuration, which does not list seq; where seq
* is a listed cell, signoff drops this copy for its own.
.include cells/seq.sp
VGATE gate_src 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
RGATE gate_src gate 50
VTEND tend_src 0 PWL(0 0 35n 0 35.05n {vdd} 35.5n {vdd} 35.55n 0)
RTEND tend_src tend 100
XLOAD det gate tend vdd vdd 0 q r start out vdd 0 seq

.csparam vdd_level={vdd}
.csparam vddh_level={vddh}

.control
* sweep the anode slowly through the trip
dc VANODE 0.25 0.65 1m
let half = vdd_level / 2
meas dc anode_trip FIND v(anode) WHEN v(det)=$&half RISE=1 > /dev/null
meas dc sense_trip FIND v(xdut.sense) WHEN v(det)=$&half RISE=1 > /dev/null
set half = $&half
set anode_trip = $&anode_trip
set sense_trip = $&sense_trip

* hold the anode at VDDH for the highest SENSE level
dc VANODE 2.9 3.7 10m
meas dc sense_held FIND v(xdut.sense) AT=$&vddh_level > /dev/null
set sense_held = $&sense_held

* run the edges
tran 10p 43n 0 20p
meas tran detect TRIG v(anode_src) VAL=1.225 RISE=1 TARG v(det) VAL=$half RISE=1 > /dev/null
meas tran trip_rise TRIG v(anode) VAL=$anode_trip RISE=1 TARG v(det) VAL=$half RISE=1 > /dev/null
meas tran release TRIG v(anode) VAL=$anode_trip FALL=1 TARG v(det) VAL=$half FALL=1 > /dev/null
meas tran sense_peak MAX v(xdut.sense) > /dev/null

* report
let delay_ns = detect * 1e9
let rise_ns = trip_rise * 1e9
let fall_ns = release * 1e9
let trip_v = $sense_trip
let anode_trip_v = $anode_trip
let sense_max_v = max(sense_peak, $sense_held)
print delay_ns rise_ns fall_ns trip_v anode_trip_v sense_max_v
.endc
.end
