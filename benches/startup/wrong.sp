* startup: VDDH first, both shifters forced on
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/spad.sp
.include $ROOT/benches/startup/bias.sp

* VDDH from the start, VDD from 200 ns
VWRONG_VDDH wrong_vddh_src 0 {vddh}
RWRONG_VDDH wrong_vddh_src wrong_vddh 2
CWRONG_VDDH wrong_vddh 0 100p
VWRONG_VDD wrong_vdd_src 0 PWL(0 0 200n 0 300n {vdd})
RWRONG_VDD wrong_vdd_src wrong_vdd 2
CWRONG_VDD wrong_vdd 0 100p

* pixel, and a kit buffer into 10 fF so that OUT does not float while VDD is absent
XWRONG_SPAD cathode wrong_anode dark spad
XWRONG wrong_anode vclamp vdt gate wrong_out wrong_vdd wrong_vddh 0 aqc_pixel
XWRONG_LOAD wrong_out_buffered wrong_out wrong_vdd 0 sg13g2_buf_1
CWRONG_LOAD wrong_out_buffered 0 10f

* force both shifters, by their nets' names in the extracted pixel
.ic v(xwrong.xlsq_x)={vddh} v(xwrong.xlsq_xb)=0 v(xwrong.xlsr_x)={vddh} v(xwrong.xlsr_xb)=0

* trap with trtol 1 and a 0.4 ns step limit: other settings stopped some corner (doc/failures.md)
.option method=trap vntol=1e-5 abstol=1e-11 trtol=1
.tran 20p 1100n 0 0.4n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wrong_waves.txt v(wrong_vdd_src) v(wrong_vddh_src) v(wrong_anode) v(xwrong.xseq_f) v(xwrong.r)
+ v(xwrong.qn_h) i(vwrong_vddh)
.endc
.end
