* model: timer current against V_DT
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param wire_tend=0

* supply, START and V_DT, held for the sweeps
VVDD vdd 0 {vdd}
VSTART start 0 {vdd}
VVDT vdt 0 0

* timer, its ramp node held by a source
* The source reaches the ramp node inside the timer by its flattened name, so it carries the
* discharge current of the starving path at each ramp level.
XDUT start vdt tend vdd 0 timer
VRAMP xdut.ramp 0 {vdd}
XCWTEND tend 0 cparasitic c={wire_tend}

.csparam vdd_level={vdd}

.control
let half = vdd_level / 2
let lowest = 0.2

* sweep the ramp from VDD down at each V_DT
dc VRAMP $&vdd_level $&lowest -10m VVDT 0 1.08 20m
set wr_singlescale
set wr_vecnames
wrdata timer_current.txt -i(vramp) v(vdt) v(xdut.ramp) v(xdut.sink)

* find the Schmitt trigger's falling trip on a fine sweep
let upper = 0.9 * vdd_level
let lower = 0.3 * vdd_level
dc VRAMP $&upper $&lower -0.5m
meas dc schmitt_trip FIND v(xdut.ramp) WHEN v(xdut.trip)=$&half RISE=1
let trip_v = schmitt_trip
print trip_v
.endc
.end
