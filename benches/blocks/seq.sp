* seq: scripted states from driven inputs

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

* script: arm, detect, hold, timer end, reset, gate, an aborted reset, one more event, a gate on the
* armed pixel and its reset, and a short gate pulse while Qd is still high
* Each input follows the state that the rest of the pixel would give it, with the shifters and the
* anode taken as about 1 ns each. In the aborted reset DET stays high until RLATE rises. QOFF is raised
* ahead of the last timer end, so that TEND to R is the sequencer's own path. The short pulse ends
* before QI can clear F, and the quench shifter's runt then holds QOFF low for 1 ns while the anode
* rises through the trip. That must give no count, and a reset must follow.
.param glitch=0.15n
VGATE gate_src 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 36n 0 36.1n {vdd} 42n {vdd} 42.1n 0
+ 92n 0 92.05n {vdd} 94n {vdd} 94.05n 0 97.5n 0 97.55n {vdd} {97.5n + glitch} {vdd} {97.55n + glitch} 0)
VDET det_src 0 PWL(0 {vdd} 13n {vdd} 13.05n 0 20n 0 20.05n {vdd} 31n {vdd} 31.05n 0 38n 0 38.05n {vdd}
+ 45n {vdd} 45.05n 0 50n 0 50.05n {vdd} 69n {vdd} 69.05n 0 76n 0 76.05n {vdd} 84.5n {vdd} 84.55n 0
+ 98.7n 0 98.75n {vdd} 101.5n {vdd} 101.55n 0)
VTEND tend_src 0 PWL(0 0 28n 0 28.05n {vdd} 28.6n {vdd} 28.65n 0 56n 0 56.05n {vdd} 56.6n {vdd} 56.65n 0
+ 66n 0 66.05n {vdd} 66.6n {vdd} 66.65n 0 82n 0 82.05n {vdd} 82.6n {vdd} 82.65n 0)
VQOFF qoff_src 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd} 37n {vdd} 37.05n 0
+ 43n 0 43.05n {vdd} 51n {vdd} 51.05n 0 57n 0 57.05n {vdd} 61.5n {vdd} 61.55n 0 67n 0 67.05n {vdd}
+ 77n {vdd} 77.05n 0 80n 0 80.05n {vdd} 92.3n {vdd} 92.35n 0 94.3n 0 94.35n {vdd} 97.8n {vdd} 97.85n 0
+ 98.8n 0 98.85n {vdd})
VROFF roff_src 0 PWL(0 {vdd} 12n {vdd} 12.05n 0 14.5n 0 14.55n {vdd} 30n {vdd} 30.05n 0 32.5n 0 32.55n {vdd}
+ 44n {vdd} 44.05n 0 46.5n 0 46.55n {vdd} 58n {vdd} 58.05n 0 60.5n 0 60.55n {vdd} 68n {vdd} 68.05n 0
+ 70.5n 0 70.55n {vdd} 83.5n {vdd} 83.55n 0 86n 0 86.05n {vdd} 95.5n {vdd} 95.55n 0 97n 0 97.05n {vdd}
+ 99.5n {vdd} 99.55n 0 102n 0 102.05n {vdd})
VRLATE rlate_src 0 PWL(0 0 13.6n 0 13.65n {vdd} 14.5n {vdd} 14.55n 0 31.6n 0 31.65n {vdd} 32.5n {vdd} 32.55n 0
+ 45.6n 0 45.65n {vdd} 46.5n {vdd} 46.55n 0 59.5n 0 59.55n {vdd} 60.5n {vdd} 60.55n 0
+ 69.6n 0 69.65n {vdd} 70.5n {vdd} 70.55n 0 85.1n 0 85.15n {vdd} 86n {vdd} 86.05n 0)

* GATE from its pin
RGATE gate_src gate 50

* other inputs through the output stages of det, timer, lshift and switch
XDRIVEDET det_src det vdd 0 driver wp=0.5u wn=0.8u
XDRIVETEND tend_src tend vdd 0 driver wp=1u wn=0.5u
XDRIVEQOFF qoff_src qoff vdd 0 driver wp=1u wn=0.5u
XDRIVEROFF roff_src roff vdd 0 driver wp=1u wn=0.5u
XDRIVERLATE rlate_src rlate vdd 0 driver wp=1.68u wn=0.84u
XCWDET det 0 cparasitic c=3f
XCWTEND tend 0 cparasitic c=3f
XCWQOFF qoff 0 cparasitic c=4f
XCWROFF roff 0 cparasitic c=4f
XCWRLATE rlate 0 cparasitic c=3f

* sequencer
XDUT det gate tend qoff roff rlate q r start out vdd 0 seq
XCWQ q 0 cparasitic c=2f
XCWR r 0 cparasitic c=2f
XCWSTART start 0 cparasitic c=3f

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

.control
let half = vdd_level / 2
let margin = 0.1 * vdd_level

* run the script
tran 20p 104.5n 0 20p uic

* check Q, R, START and OUT at each instant, each within 10% of its rail
compose check_ns values 8 11.8 16 21.8 26 29.8 34 39.5 43.8 48 53 57.8 60.2 62.5 67.8 72 78.5 83 88 93.5 95.3 97.3 100.3 103.5
compose expect_q values 1 0 0 1 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 0 0
compose expect_r values 0 1 0 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 1 0
compose expect_start values 0 0 0 1 1 0 0 0 0 0 1 0 1 1 0 0 1 0 0 0 0 0 0 0
compose expect_out values 0 0 0 1 1 0 0 0 0 0 1 0 1 1 0 0 1 0 0 0 0 0 0 0
let errors = 0
let index = 0
while index < length(check_ns)
  let at_ns = check_ns[index]
  let when = at_ns * 1n
  unlet level_q level_r level_start level_out
  meas tran level_q FIND v(q) AT=$&when > /dev/null
  meas tran level_r FIND v(r) AT=$&when > /dev/null
  meas tran level_start FIND v(start) AT=$&when > /dev/null
  meas tran level_out FIND v(out) AT=$&when > /dev/null
  if abs(level_q - expect_q[index] * vdd_level) > margin
    let errors = errors + 1
    echo wrong Q at $&at_ns ns
  end
  if abs(level_r - expect_r[index] * vdd_level) > margin
    let errors = errors + 1
    echo wrong R at $&at_ns ns
  end
  if abs(level_start - expect_start[index] * vdd_level) > margin
    let errors = errors + 1
    echo wrong START at $&at_ns ns
  end
  if abs(level_out - expect_out[index] * vdd_level) > margin
    let errors = errors + 1
    echo wrong OUT at $&at_ns ns
  end
  let index = index + 1
end

* delays: the first detection, the abort, and the timer end with QOFF already high
meas tran det_to_q TRIG v(det) VAL=$&half RISE=1 TD=15n TARG v(q) VAL=$&half RISE=1 TD=15n > /dev/null
meas tran det_to_out TRIG v(det) VAL=$&half RISE=1 TD=15n TARG v(out) VAL=$&half RISE=1 TD=15n > /dev/null
meas tran rlate_to_out TRIG v(rlate) VAL=$&half RISE=1 TD=59n TARG v(out) VAL=$&half RISE=1 TD=59n > /dev/null
meas tran tend_to_r TRIG v(tend) VAL=$&half RISE=1 TD=80n TARG v(r) VAL=$&half RISE=1 TD=80n > /dev/null

* report
let det_to_q_ns = det_to_q * 1e9
let det_to_out_ns = det_to_out * 1e9
let abort_ns = rlate_to_out * 1e9
let tend_to_r_ns = tend_to_r * 1e9
print errors det_to_q_ns det_to_out_ns abort_ns tend_to_r_ns
.endc
.end
