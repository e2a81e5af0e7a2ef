* startup: VDD first, a photon before VDDH
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/spad.sp
.include $ROOT/benches/startup/bias.sp

* VDD from the start, VDDH from 200 ns, a photon at 100 ns
VLATE_VDDH late_vddh_src 0 PWL(0 0 200n 0 300n {vddh})
RLATE_VDDH late_vddh_src late_vddh 2
CLATE_VDDH late_vddh 0 100p
VLATE_VDD late_vdd_src 0 {vdd}
RLATE_VDD late_vdd_src late_vdd 2
CLATE_VDD late_vdd 0 100p
VPHOTON late_photon 0 PWL(0 0 100n 0 100.05n 1 100.15n 1 100.2n 0)

* pixel, and a kit buffer into 10 fF so that OUT does not float while VDD is absent
XLATE_SPAD cathode late_anode late_photon spad
XLATE late_anode vclamp vdt gate late_out late_vdd late_vddh 0 aqc_pixel
XLATE_LOAD late_out_buffered late_out late_vdd 0 sg13g2_buf_1
CLATE_LOAD late_out_buffered 0 10f

* trap with trtol 1 and a 0.4 ns step limit: other settings stopped some corner (doc/failures.md)
.option method=trap vntol=1e-5 abstol=1e-11 trtol=1
.tran 20p 1100n 0 0.4n
.control
set wr_singlescale
set wr_vecnames
run
wrdata late_waves.txt v(late_vdd_src) v(late_vddh_src) v(late_anode) v(xlate.xseq_f) v(xlate.r) v(xlate.qn_h)
+ i(vlate_vddh)
.endc
.end
