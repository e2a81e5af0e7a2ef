* model: sequencer delays on the dead-time path
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param wire_det=0 wire_tend=0 wire_qoff=0 wire_roff=0 wire_rlate=0 wire_q=0 wire_r=0 wire_start=0

* input driver, a buffer whose output stage is sized as the block that drives the input
.subckt driver IN OUT VDD VSS wp=1u wn=0.5u
XMPREP mid IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMPREN mid IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XMOUTP OUT mid VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
XMOUTN OUT mid VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends driver

* supply through its source resistance, ramped up from 0 V
VVDD vdd_src 0 PWL(0 0 2n {vdd})
RVDD vdd_src vdd 2
CVDD vdd 0 100p

* script: armed by a gate release, one detection, its timer end and the reset that follows
VGATE gate_src 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VDET det_src 0 PWL(0 {vdd} 13n {vdd} 13.05n 0 20n 0 20.05n {vdd} 31n {vdd} 31.05n 0)
VTEND tend_src 0 PWL(0 0 28n 0 28.05n {vdd} 28.6n {vdd} 28.65n 0)
VQOFF qoff_src 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd})
VROFF roff_src 0 PWL(0 {vdd} 12n {vdd} 12.05n 0 14.5n 0 14.55n {vdd} 30n {vdd} 30.05n 0)
VRLATE rlate_src 0 PWL(0 0 13.6n 0 13.65n {vdd} 14.5n {vdd} 14.55n 0)

* GATE from its pin, the other inputs through the output stages of det, timer, lshift and switch
RGATE gate_src gate 50
XDRIVEDET det_src det vdd 0 driver wp=0.5u wn=0.8u
XDRIVETEND tend_src tend vdd 0 driver wp=1u wn=0.5u
XDRIVEQOFF qoff_src qoff vdd 0 driver wp=1u wn=0.5u
XDRIVEROFF roff_src roff vdd 0 driver wp=1u wn=0.5u
XDRIVERLATE rlate_src rlate vdd 0 driver wp=1.68u wn=0.84u
XCWDET det 0 cparasitic c={wire_det}
XCWTEND tend 0 cparasitic c={wire_tend}
XCWQOFF qoff 0 cparasitic c={wire_qoff}
XCWROFF roff 0 cparasitic c={wire_roff}
XCWRLATE rlate 0 cparasitic c={wire_rlate}

* sequencer
XDUT det gate tend qoff roff rlate q r start out vdd 0 seq
XCWQ q 0 cparasitic c={wire_q}
XCWR r 0 cparasitic c={wire_r}
XCWSTART start 0 cparasitic c={wire_start}

* loads: the shifters' and the timer's input gates, and the pixel's output buffer
XMQLOADP q_load q vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
XMQLOADN q_load q 0 0 sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMRLOADP r_load r vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
XMRLOADN r_load r 0 0 sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMSTARTLOADP start_load start vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMSTARTLOADN start_load start 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUTLOAD out_buffered out vdd 0 sg13g2_buf_1
COUTLOAD out_buffered 0 10f

.csparam vdd_level={vdd}
.option noinit

.control
let half = vdd_level / 2

* run the script
tran 10p 33n 0 20p uic
meas tran det_to_start TRIG v(det) VAL=$&half RISE=1 TD=15n TARG v(start) VAL=$&half RISE=1 TD=15n
meas tran tend_to_q TRIG v(tend) VAL=$&half RISE=1 TD=25n TARG v(q) VAL=$&half FALL=1 TD=25n
meas tran qoff_to_r TRIG v(qoff) VAL=$&half RISE=1 TD=28.5n TARG v(r) VAL=$&half RISE=1 TD=28.5n

* report
let start_ns = det_to_start * 1e9
let tend_ns = tend_to_q * 1e9
let qoff_ns = qoff_to_r * 1e9
print start_ns tend_ns qoff_ns
.endc
.end
