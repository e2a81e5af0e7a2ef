* model: shifter delays on the reset path
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param wire_r=0 wire_r_h=0 wire_qn_h=0 wire_roff=0 wire_anode=0

* supplies through their source resistance, ramped up from 0 V
VVDD vdd_src 0 PWL(0 0 2n {vdd})
RVDD vdd_src vdd 2
CVDD vdd 0 100p
VVDDH vddh_src 0 PWL(0 0 2n {vddh})
RVDDH vddh_src vddh 2
CVDDH vddh 0 100p

* command, through a gate as strong as the sequencer's Q output
VCOMMAND command_src 0 PWL(0 {vdd} 20n {vdd} 20.05n 0 40n 0 40.05n {vdd})
RCOMMAND command_src command 100
XMDRIVEP a command vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMDRIVEN a command 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCWA a 0 cparasitic c={wire_r}

* shifter
XDUT a y yb off vdd vddh 0 lshift
XCWY y 0 cparasitic c={wire_r_h}
XCWYB yb 0 cparasitic c={wire_qn_h}
XCWOFF off 0 cparasitic c={wire_roff}

* load on Y: a copy of the reset switch on its own anode, brought back to VDDH between edges
XMRESET reset_anode y 0 0 sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMRESTORE reset_anode y vddh vddh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CRESETSPAD reset_anode 0 0.35p
XCWRESET reset_anode 0 cparasitic c={wire_anode}

* load on YB: a copy of the quench switch on its own anode, brought back to ground between edges
XMQUENCH quench_anode yb vddh vddh sg13_hv_pmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMDRAIN quench_anode yb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CQUENCHSPAD quench_anode 0 0.35p
XCWQUENCH quench_anode 0 cparasitic c={wire_anode}

* load on OFF: the sequencer's input gate
XMOFFP off_load off vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMOFFN off_load off 0 0 sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u

.csparam vdd_level={vdd}
.csparam vddh_level={vddh}
.option noinit

.control
let half = vdd_level / 2
let high_half = vddh_level / 2

* run both edges
tran 10p 45n 0 10p uic
meas tran y_rise TRIG v(a) VAL=$&half RISE=1 TD=10n TARG v(y) VAL=$&high_half RISE=1 TD=10n
meas tran off_rise TRIG v(a) VAL=$&half FALL=1 TD=30n TARG v(off) VAL=$&half RISE=1 TD=30n

* report
let y_rise_ns = y_rise * 1e9
let off_rise_ns = off_rise * 1e9
print y_rise_ns off_rise_ns
.endc
.end
