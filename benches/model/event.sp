* model: the whole pixel, one photon at the shortest dead time
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/spad.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/aqc_pixel.sp
.param vdt=1.08

* power up with the gate high, release it to arm, then one photon
VGATE gate_src 0 PWL(0 0 2n {vdd} 20n {vdd} 20.1n 0)
VPHOTON photon 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

.tran 20p 70n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata event_waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(xdut.det) v(xdut.tend)
+ v(xdut.qn_h) v(xdut.r_h) i(vvddh) v(xdut.xdet.sense)
.endc
.end
