* model: anode reset through the switch
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/spad.sp
.param wire_anode=0 wire_qn_h=0 wire_r_h=0 wire_rlate=0

* supplies through their source resistance, ramped up from 0 V
VVDD vdd_src 0 PWL(0 0 2n {vdd})
RVDD vdd_src vdd 2
CVDD vdd 0 100p
VVDDH vddh_src 0 PWL(0 0 2n {vddh})
RVDDH vddh_src vddh 2
CVDDH vddh 0 100p

* SPAD bias and wiring
VCATHODE cathode_src 0 PWL(0 0 5n 12.5)
RCATHODE cathode_src cathode 10
CCATHODE cathode 0 100p
VPHOTON photon 0 0
XSPAD cathode anode photon spad
XCWANODE anode 0 cparasitic c={wire_anode}

* quench gate from a shifter output stage, holding the anode at VDDH until the reset
VQUENCH quench_src 0 PWL(0 0 10n 0 10.2n {vddh} 20n {vddh} 20.2n 0)
RQUENCH quench_src quench_in 100
XMQUENCHP quench_gate quench_in vddh vddh sg13_hv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMQUENCHN quench_gate quench_in 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XCWQUENCH quench_gate 0 cparasitic c={wire_qn_h}

* reset gate from a shifter output stage
* The reset switch is held on through power-up, because the cathode ramp lifts the anode.
VRESET reset_src 0 PWL(0 0 5n 0 5.2n {vddh} 25n {vddh} 25.2n 0)
RRESET reset_src reset_in 100
XMRESETP reset_gate reset_in vddh vddh sg13_hv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMRESETN reset_gate reset_in 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XCWRESET reset_gate 0 cparasitic c={wire_r_h}

* switch, and the detector's load on the anode
XDUT anode quench_gate reset_gate rlate vdd vddh 0 switch
XCWRLATE rlate 0 cparasitic c={wire_rlate}
XMLOADP rlate_load rlate vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMLOADN rlate_load rlate 0 0 sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
VVCLAMP vclamp 0 1.6
XDET anode vclamp det vdd 0 det

.csparam vddh_level={vddh}
.option noinit

.control
let high_half = vddh_level / 2

* run the reset from a quenched anode
tran 10p 32n 0 10p uic
meas tran breakdown TRIG v(reset_gate) VAL=$&high_half RISE=1 TD=22n TARG v(anode) VAL=2.45 FALL=1 TD=22n
meas tran restored TRIG v(reset_gate) VAL=$&high_half RISE=1 TD=22n TARG v(anode) VAL=0.125 FALL=1 TD=22n

* report
let breakdown_ns = breakdown * 1e9
let restored_ns = restored * 1e9
print breakdown_ns restored_ns
.endc
.end
