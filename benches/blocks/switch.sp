* switch: quench and reset edges on the anode
.include benches/spad.sp

* supplies through their source resistance, ramped up from 0 V
VVDD vdd_src 0 PWL(0 0 2n {vdd})
RVDD vdd_src vdd 2
CVDD vdd 0 100p
VVDDH vddh_src 0 PWL(0 0 2n {vddh})
RVDDH vddh_src vddh 2
CVDDH vddh 0 100p

* SPAD bias
VCATHODE cathode_src 0 PWL(0 0 5n 12.5)
RCATHODE cathode_src cathode 10
CCATHODE cathode 0 100p
XSPAD cathode anode photon spad
XCWANODE anode 0 cparasitic c=8f

* one avalanche, which stops by itself near 2.45 V
VPHOTON photon 0 PWL(0 0 15n 0 15.05n 1 15.15n 1 15.2n 0)

* quench gate from a shifter output stage
* The input edges are 0.2 ns, about those of the shifter's internal nodes.
VQUENCH quench_src 0 PWL(0 0 20n 0 20.2n {vddh} 30n {vddh} 30.2n 0)
RQUENCH quench_src quench_in 100
XMQUENCHP quench_gate quench_in vddh vddh sg13_hv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMQUENCHN quench_gate quench_in 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XCWQUENCH quench_gate 0 cparasitic c=6f

* reset gate from a shifter output stage
* The reset switch is held on through power-up, because the cathode ramp lifts the anode.
VRESET reset_src 0 PWL(0 0 10n 0 10.2n {vddh} 35n {vddh} 35.2n 0)
RRESET reset_src reset_in 100
XMRESETP reset_gate reset_in vddh vddh sg13_hv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMRESETN reset_gate reset_in 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XCWRESET reset_gate 0 cparasitic c=6f

* switch
XDUT anode quench_gate reset_gate rlate vdd vddh 0 switch
XCWRLATE rlate 0 cparasitic c=3f

* load on RLATE: the sequencer's RLATE inputs as one gate
XMLOADP rlate_load rlate vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMLOADN rlate_load rlate 0 0 sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

.csparam vdd_level={vdd}
.csparam vddh_level={vddh}

.control
let half = vdd_level / 2
let high_half = vddh_level / 2
let quenched = 0.9 * vddh_level

* run the quench and the reset
tran 10p 45n 0 10p uic

* anode before the quench
meas tran avalanche_v FIND v(anode) AT=19.5n > /dev/null

* quench and reset
meas tran quench TRIG v(quench_gate) VAL=$&high_half FALL=1 TD=15n TARG v(anode) VAL=$&quenched RISE=1 TD=15n > /dev/null
meas tran reset TRIG v(reset_gate) VAL=$&high_half RISE=1 TD=30n TARG v(anode) VAL=0.125 FALL=1 TD=30n > /dev/null

* replica against the anode's fall through the detector's trip
meas tran trip TRIG v(reset_gate) VAL=$&high_half RISE=1 TD=30n TARG v(anode) VAL=0.42 FALL=1 TD=30n > /dev/null
meas tran late TRIG v(reset_gate) VAL=$&high_half RISE=1 TD=30n TARG v(rlate) VAL=$&half RISE=1 TD=30n > /dev/null

* report
let anode_v = avalanche_v
let quench_ns = quench * 1e9
let reset_ns = reset * 1e9
let trip_ns = trip * 1e9
let rlate_ns = late * 1e9
let rlate_margin = late / trip
print anode_v quench_ns reset_ns trip_ns rlate_ns rlate_margin
.endc
.end
