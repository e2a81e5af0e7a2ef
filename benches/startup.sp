* startup: each supply order, at the longest dead time
.include benches/spad.sp
.include cells/aqc_pixel.sp
.param vdt=0

* VDDH first: one pixel with both shifters forced on, one forced off; VDD rises at 300 ns and 320 ns
VWRONG_VDDH wrong_vddh_src 0 {vddh}
RWRONG_VDDH wrong_vddh_src wrong_vddh 2
CWRONG_VDDH wrong_vddh 0 100p
VWRONG_VDD wrong_vdd_src 0 PWL(0 0 300n 0 400n {vdd})
RWRONG_VDD wrong_vdd_src wrong_vdd 2
CWRONG_VDD wrong_vdd 0 100p
VRIGHT_VDDH right_vddh_src 0 {vddh}
RRIGHT_VDDH right_vddh_src right_vddh 2
CRIGHT_VDDH right_vddh 0 100p
VRIGHT_VDD right_vdd_src 0 PWL(0 0 320n 0 420n {vdd})
RRIGHT_VDD right_vdd_src right_vdd 2
CRIGHT_VDD right_vdd 0 100p

* VDD first: VDDH rises at 300 ns, after a photon at 150 ns
VLATE_VDDH late_vddh_src 0 PWL(0 0 300n 0 400n {vddh})
RLATE_VDDH late_vddh_src late_vddh 2
CLATE_VDDH late_vddh 0 100p
VLATE_VDD late_vdd_src 0 {vdd}
RLATE_VDD late_vdd_src late_vdd 2
CLATE_VDD late_vdd 0 100p
VPHOTON late_photon 0 PWL(0 0 150n 0 150.05n 1 150.15n 1 150.2n 0)
VDARK dark 0 0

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
VGATE gate_src 0 0
RGATE gate_src gate 50

* pixels
XWRONG_SPAD cathode wrong_anode dark spad
XWRONG wrong_anode vclamp vdt gate wrong_out wrong_vdd wrong_vddh 0 aqc_pixel
XRIGHT_SPAD cathode right_anode dark spad
XRIGHT right_anode vclamp vdt gate right_out right_vdd right_vddh 0 aqc_pixel
XLATE_SPAD cathode late_anode late_photon spad
XLATE late_anode vclamp vdt gate late_out late_vdd late_vddh 0 aqc_pixel

* output loads
* Each buffer drives 10 fF as in the other testbenches. Without it, the buffer's output floats while
* VDD is absent, and the run stopped with 'timestep too small' at some corners.
XWRONG_LOAD wrong_out_buffered wrong_out wrong_vdd 0 sg13g2_buf_1
CWRONG_LOAD wrong_out_buffered 0 10f
XRIGHT_LOAD right_out_buffered right_out right_vdd 0 sg13g2_buf_1
CRIGHT_LOAD right_out_buffered 0 10f
XLATE_LOAD late_out_buffered late_out late_vdd 0 sg13g2_buf_1
CLATE_LOAD late_out_buffered 0 10f

* force both shifters of one VDDH-first pixel on and of the other off
.ic v(xwrong.xlsq.x)={vddh} v(xwrong.xlsq.xb)=0 v(xwrong.xlsr.x)={vddh} v(xwrong.xlsr.xb)=0
.ic v(xright.xlsq.x)=0 v(xright.xlsq.xb)={vddh} v(xright.xlsr.x)=0 v(xright.xlsr.xb)={vddh}

* The two VDDH-first pixels end in the same state; their VDD ramps are 20 ns apart so that their
* timers trip apart. With gear, or with the default vntol (1 uV) and abstol (1 pA), one corner point
* or another stopped with 'timestep too small' at a regenerative edge (a timer trip, a shifter leaving
* its forced state, the end of a hold with VDDH absent). Trap with vntol 10 uV and abstol 10 pA ran at
* all nine points; the figures here are hundreds of nanoseconds and tens of nanoamperes. With the
* reset replica added, tt and ff_hot -20 C stopped the same way at the VDDH-first pixel's timer end;
* trtol=1 (7 by default) holds the step to a tighter truncation error there.
.option method=trap vntol=1e-5 abstol=1e-11 trtol=1
.tran 20p 1200n 0 0.5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(wrong_vdd_src) v(right_vdd_src) v(wrong_vddh_src) v(late_vddh_src) v(wrong_anode) v(xwrong.xseq.f) v(xwrong.r) v(xwrong.qn_h) i(vwrong_vddh) v(right_anode) v(xright.xseq.f) v(xright.r) v(xright.qn_h) i(vright_vddh) v(late_anode) v(xlate.xseq.f) v(xlate.r) v(xlate.qn_h)
.endc
.end
