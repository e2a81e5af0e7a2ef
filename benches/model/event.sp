* model: the whole pixel, one photon at the shortest dead time
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/spad.sp
.include $ROOT/benches/fixture.sp
.param vdt=1.08

* power up with the gate high, release it to arm, then one photon
VGATE gate_src 0 PWL(0 0 2n {vdd} 12n {vdd} 12.1n 0)
VPHOTON photon 0 PWL(0 0 25n 0 25.05n 1 25.15n 1 25.2n 0)

.tran 20p 50n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata event_waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(xdut.det) v(xdut.tend)
+ v(xdut.qn_h) v(xdut.r_h) i(vvddh) v(xdut.xdet_sense)
.endc
.end
