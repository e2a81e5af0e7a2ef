* model: noise at SENSE with the anode at the trip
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

* SPAD: the avalanche's source held at the detector's trip, behind the series resistance
VAVALANCHE avalanche 0 DC {anode_trip} AC 1
RSERIES avalanche anode 500
CJUNCTION anode 0 0.25p
CWIRE anode 0 0.1p
XCWANODE anode 0 cparasitic c={wire_anode}

* switch gates held armed
VQUENCH qn_h_src 0 {vddh}
RQUENCH qn_h_src qn_h 300
VRESET r_h_src 0 0
RRESET r_h_src r_h 300

* detector and switch, DET loaded by a gate of the sequencer's size
XDET anode vclamp det vdd 0 det
XSW anode qn_h r_h rlate vdd vddh 0 switch
XCWDET det 0 cparasitic c={wire_det}
XCWRLATE rlate 0 cparasitic c={wire_rlate}
XMLOADP det_load det vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMLOADN det_load det 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* KLU gives wrong noise figures, so the sparse solver is kept for this run
.option sparse

.control
* integrate from 1 kHz, below the photon rates of interest, to 100 GHz, past every pole here
noise v(xdet.sense) VAVALANCHE dec 20 1k 100g
setplot noise2
let sense_noise_v = onoise_total
print sense_noise_v
.endc
.end
