* startup: VDDH first, both shifters forced off
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/spad.sp
.include $ROOT/benches/startup/bias.sp

* VDDH from the start, VDD from 220 ns
VRIGHT_VDDH right_vddh_src 0 {vddh}
RRIGHT_VDDH right_vddh_src right_vddh 2
CRIGHT_VDDH right_vddh 0 100p
VRIGHT_VDD right_vdd_src 0 PWL(0 0 220n 0 320n {vdd})
RRIGHT_VDD right_vdd_src right_vdd 2
CRIGHT_VDD right_vdd 0 100p

* pixel, and a kit buffer into 10 fF so that OUT does not float while VDD is absent
XRIGHT_SPAD cathode right_anode dark spad
XRIGHT right_anode vclamp vdt gate right_out right_vdd right_vddh 0 aqc_pixel
XRIGHT_LOAD right_out_buffered right_out right_vdd 0 sg13g2_buf_1
CRIGHT_LOAD right_out_buffered 0 10f

* force both shifters, by their nets' names in the extracted pixel
.ic v(xright.xlsq_x)=0 v(xright.xlsq_xb)={vddh} v(xright.xlsr_x)=0 v(xright.xlsr_xb)={vddh}

* trap with trtol 1 and a 0.4 ns step limit: other settings stopped some corner (doc/failures.md)
.option method=trap vntol=1e-5 abstol=1e-11 trtol=1
.tran 20p 1100n 0 0.4n
.control
set wr_singlescale
set wr_vecnames
run
wrdata right_waves.txt v(right_vdd_src) v(right_vddh_src) v(right_anode) v(xright.xseq_f) v(xright.r)
+ v(xright.qn_h) i(vright_vddh)
.endc
.end
