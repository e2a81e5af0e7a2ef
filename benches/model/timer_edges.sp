* model: timer start and Schmitt trigger delays
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param wire_start=0 wire_tend=0
.param trip=0.6 stop=700n fast=1.08 middle=0.5 slow=0

* supply through its source resistance
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 2
CVDD vdd 0 100p

* V_DT at both ends of its range and in the middle, each from its pin with the line capacitance
VVDTFAST vdt_fast_src 0 {fast}
RVDTFAST vdt_fast_src vdt_fast 1k
CVDTFAST vdt_fast 0 0.5p
VVDTMIDDLE vdt_middle_src 0 {middle}
RVDTMIDDLE vdt_middle_src vdt_middle 1k
CVDTMIDDLE vdt_middle 0 0.5p
VVDTSLOW vdt_slow_src 0 {slow}
RVDTSLOW vdt_slow_src vdt_slow 1k
CVDTSLOW vdt_slow 0 0.5p

* hold state, through the sequencer's START gates, its output stage three times over for three timers
VHOLD hold_src 0 PWL(0 0 2n 0 2.05n {vdd})
RHOLD hold_src hold 100
XMHNP hold_n hold vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMHNN hold_n hold 0 0 sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XMSTP start hold_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMSTN start hold_n 0 0 sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XCWSTART start 0 cparasitic c={3*wire_start}

* timers, each with its load: the sequencer's TEND inputs as one gate
XFAST start vdt_fast tend_fast vdd 0 timer
XCWFAST tend_fast 0 cparasitic c={wire_tend}
XMFASTP load_fast tend_fast vdd vdd sg13_lv_pmos w=2.04u l=0.13u as=0.694p ad=0.694p ps=4.76u pd=4.76u
XMFASTN load_fast tend_fast 0 0 sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMIDDLE start vdt_middle tend_middle vdd 0 timer
XCWMIDDLE tend_middle 0 cparasitic c={wire_tend}
XMMIDDLEP load_middle tend_middle vdd vdd sg13_lv_pmos w=2.04u l=0.13u as=0.694p ad=0.694p ps=4.76u pd=4.76u
XMMIDDLEN load_middle tend_middle 0 0 sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XSLOW start vdt_slow tend_slow vdd 0 timer
XCWSLOW tend_slow 0 cparasitic c={wire_tend}
XMSLOWP load_slow tend_slow vdd vdd sg13_lv_pmos w=2.04u l=0.13u as=0.694p ad=0.694p ps=4.76u pd=4.76u
XMSLOWN load_slow tend_slow 0 0 sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u

.csparam vdd_level={vdd}
.csparam trip_level={trip}
.csparam stop_time={stop}
.option noinit

.control
let half = vdd_level / 2

* run the three holds
tran 10p $&stop_time 0 200p
meas tran start_delay TRIG v(start) VAL=$&half RISE=1 TARG v(xfast.enable) VAL=$&half RISE=1
meas tran hold_fast TRIG v(start) VAL=$&half RISE=1 TARG v(tend_fast) VAL=$&half RISE=1
meas tran hold_middle TRIG v(start) VAL=$&half RISE=1 TARG v(tend_middle) VAL=$&half RISE=1
meas tran hold_slow TRIG v(start) VAL=$&half RISE=1 TARG v(tend_slow) VAL=$&half RISE=1

* trigger delays, from the ramp at the static trip to TEND
meas tran schmitt_fast TRIG v(xfast.ramp) VAL=$&trip_level FALL=1 TARG v(tend_fast) VAL=$&half RISE=1
meas tran schmitt_middle TRIG v(xmiddle.ramp) VAL=$&trip_level FALL=1 TARG v(tend_middle) VAL=$&half RISE=1
meas tran schmitt_slow TRIG v(xslow.ramp) VAL=$&trip_level FALL=1 TARG v(tend_slow) VAL=$&half RISE=1

* report
let start_ns = start_delay * 1e9
let hold_fast_ns = hold_fast * 1e9
let hold_middle_ns = hold_middle * 1e9
let hold_slow_ns = hold_slow * 1e9
let schmitt_fast_ns = schmitt_fast * 1e9
let schmitt_middle_ns = schmitt_middle * 1e9
let schmitt_slow_ns = schmitt_slow * 1e9
print start_ns hold_fast_ns hold_middle_ns hold_slow_ns schmitt_fast_ns schmitt_middle_ns schmitt_slow_ns
.endc
.end
