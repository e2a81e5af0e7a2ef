* startup_gated: slow supply ramps with GATE held high
.include benches/spad.sp
.include cells/aqc_pixel.sp
.param vdt=0
.param vdd_ramp=1u vddh_ramp=100n

* VDDH first, then VDD, GATE following VDD until both are up
VHIGH_VDDH high_vddh_src 0 PWL(0 0 {vddh_ramp} {vddh})
RHIGH_VDDH high_vddh_src high_vddh 2
CHIGH_VDDH high_vddh 0 100p
VHIGH_VDD high_vdd_src 0 PWL(0 0 {vddh_ramp} 0 {vddh_ramp + vdd_ramp} {vdd})
RHIGH_VDD high_vdd_src high_vdd 2
CHIGH_VDD high_vdd 0 100p
VHIGH_GATE high_gate_src 0 PWL(0 0 {vddh_ramp} 0 {vddh_ramp + vdd_ramp} {vdd} {vddh_ramp + vdd_ramp + 100n} {vdd}
+ {vddh_ramp + vdd_ramp + 100.1n} 0)
RHIGH_GATE high_gate_src high_gate 50

* VDD first, then VDDH
VLOW_VDD low_vdd_src 0 PWL(0 0 {vdd_ramp} {vdd})
RLOW_VDD low_vdd_src low_vdd 2
CLOW_VDD low_vdd 0 100p
VLOW_VDDH low_vddh_src 0 PWL(0 0 {vdd_ramp} 0 {vdd_ramp + vddh_ramp} {vddh})
RLOW_VDDH low_vddh_src low_vddh 2
CLOW_VDDH low_vddh 0 100p
VLOW_GATE low_gate_src 0 PWL(0 0 {vdd_ramp} {vdd} {vdd_ramp + vddh_ramp + 100n} {vdd} {vdd_ramp + vddh_ramp + 100.1n} 0)
RLOW_GATE low_gate_src low_gate 50

* SPAD bias and bias pins, shared
VCATHODE cathode_src 0 12.5
RCATHODE cathode_src cathode 10
CCATHODE cathode 0 100p
VVCLAMP vclamp_src 0 1.6
RVCLAMP vclamp_src vclamp 1k
CVCLAMP vclamp 0 0.5p
VVDT vdt_src 0 {vdt}
RVDT vdt_src vdt 1k
CVDT vdt 0 0.5p
VDARK dark 0 0

* pixels, no photon
XHIGH_SPAD cathode high_anode dark spad
XHIGH high_anode vclamp vdt high_gate high_out high_vdd high_vddh 0 aqc_pixel
XLOW_SPAD cathode low_anode dark spad
XLOW low_anode vclamp vdt low_gate low_out low_vdd low_vddh 0 aqc_pixel

* output loads
XHIGH_LOAD high_out_buffered high_out high_vdd 0 sg13g2_buf_1
CHIGH_LOAD high_out_buffered 0 10f
XLOW_LOAD low_out_buffered low_out low_vdd 0 sg13g2_buf_1
CLOW_LOAD low_out_buffered 0 10f

* solver settings as in the startup testbench, for the same regenerative edges with a supply absent
.option method=trap vntol=1e-5 abstol=1e-11 trtol=1
.tran 20p {vdd_ramp + vddh_ramp + 250n} 0 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(high_vdd) v(high_vddh_src) v(high_gate) v(high_out) v(high_anode) v(xhigh.xseq.f) v(xhigh.r) v(xhigh.qn_h) v(low_vdd) v(low_vddh_src) v(low_gate) v(low_out) v(low_anode) v(xlow.xseq.f) v(xlow.r) v(xlow.qn_h)
.endc
.end
