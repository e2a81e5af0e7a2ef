* model: the front end's own load on the anode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param wire_anode=0 wire_det=0 wire_rlate=0
.param anode_trip=0.42

* supplies through their source resistance
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 2
CVDD vdd 0 100p
VVDDH vddh_src 0 {vddh}
RVDDH vddh_src vddh 2
CVDDH vddh 0 100p

* clamp bias from its pin, with the line capacitance
VVCLAMP vclamp_src 0 1.6
RVCLAMP vclamp_src vclamp 1k
CVCLAMP vclamp 0 0.5p

* switch gates held armed, from output stages of the shifters' strength
VQUENCH qn_h_src 0 {vddh}
RQUENCH qn_h_src qn_h 300
VRESET r_h_src 0 0
RRESET r_h_src r_h 300

* the anode's blocks and wiring, without the SPAD
XDET anode vclamp det vdd 0 det
XSW anode qn_h r_h rlate vdd vddh 0 switch
XCWANODE anode 0 cparasitic c={wire_anode}
XCWDET det 0 cparasitic c={wire_det}
XCWRLATE rlate 0 cparasitic c={wire_rlate}

* anode ramp at about the avalanche's own rate, 10 V/ns
* A slower ramp also charges the inner nodes of the long bleed and keeper stacks, which an avalanche
* edge does not reach, and reads up to 50% more.
VANODE anode 0 PWL(0 0 1n 0 1.1n 1)

.csparam anode_trip={anode_trip}
.option noinit

.control
* charge the anode up to the trip
tran 1p 1.1n 0 1p
let trip_time = 1n + 0.1n * anode_trip
meas tran charge INTEG i(vanode) FROM=1n TO=$&trip_time

* report
let anode_load_ff = -charge / anode_trip * 1e15
print anode_load_ff
.endc
.end
