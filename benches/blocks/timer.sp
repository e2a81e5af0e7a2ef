* timer: START to TEND against V_DT

.param vdt=0 stop=1300n

* supply through its source resistance
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 2
CVDD vdd 0 100p

* V_DT from its pin, with the line capacitance
VVDT vdt_src 0 {vdt}
RVDT vdt_src vdt 1k
CVDT vdt 0 0.5p

* hold state, through the sequencer's START gates
VHOLD hold_src 0 PWL(0 0 2n 0 2.05n {vdd} {stop-5n} {vdd} {stop-4.95n} 0)
RHOLD hold_src hold 100
XMHNP hold_n hold vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMHNN hold_n hold 0 0 sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XMSTP start hold_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMSTN start hold_n 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCWSTART start 0 cparasitic c=3f

* timer
XDUT start vdt tend vdd 0 timer
XCWTEND tend 0 cparasitic c=3f

* load: the sequencer's TEND inputs as one gate
XMLOADP tend_load tend vdd vdd sg13_lv_pmos w=2.04u l=0.13u as=0.694p ad=0.694p ps=4.76u pd=4.76u
XMLOADN tend_load tend 0 0 sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XCWLOAD tend_load 0 cparasitic c=2f

.csparam vdd_level={vdd}

.control
let half = vdd_level / 2

* minimum current alone
* This ramp is slow enough for its level at the Schmitt trigger's switching to be the trigger's own
* threshold, which then marks the end of each ramp.
tran 10p 1300n 0 200p
meas tran delay_0v TRIG v(start) VAL=$&half RISE=1 TARG v(tend) VAL=$&half RISE=1 > /dev/null
meas tran ramp_at_trip FIND v(xdut.ramp) WHEN v(xdut.trip)=$&half RISE=1 > /dev/null
meas tran ramp_0v TRIG v(start) VAL=$&half RISE=1 TARG v(xdut.ramp) VAL=$&ramp_at_trip FALL=1 > /dev/null
set threshold = $&ramp_at_trip
let trip_v = ramp_at_trip
let delay_0v_ns = delay_0v * 1e9
let ramp_0v_ns = ramp_0v * 1e9
print trip_v delay_0v_ns ramp_0v_ns

* middle of the range
alterparam vdt=0.29
alterparam stop=400n
reset
tran 10p 400n 0 100p
meas tran delay_0v29 TRIG v(start) VAL=$&half RISE=1 TARG v(tend) VAL=$&half RISE=1 > /dev/null
meas tran ramp_0v29 TRIG v(start) VAL=$&half RISE=1 TARG v(xdut.ramp) VAL=$threshold FALL=1 > /dev/null
let delay_0v29_ns = delay_0v29 * 1e9
let ramp_0v29_ns = ramp_0v29 * 1e9
print delay_0v29_ns ramp_0v29_ns

* shortest hold
alterparam vdt=1.08
alterparam stop=40n
reset
tran 10p 40n 0 20p
meas tran delay_1v08 TRIG v(start) VAL=$&half RISE=1 TARG v(tend) VAL=$&half RISE=1 > /dev/null
meas tran ramp_1v08 TRIG v(start) VAL=$&half RISE=1 TARG v(xdut.ramp) VAL=$threshold FALL=1 > /dev/null
let delay_1v08_ns = delay_1v08 * 1e9
let ramp_1v08_ns = ramp_1v08 * 1e9
print delay_1v08_ns ramp_1v08_ns
.endc
.end
