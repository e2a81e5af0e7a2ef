* model: the whole pixel under the first part of the seeded photon train
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/spad.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/train_photons.sp
.param vdt=0.401
* V_DT for 20 ns at tt, as in the train testbench

* power up with the gate high and release it to arm
VGATE gate_src 0 PWL(0 0 2n {vdd} 20n {vdd} 20.1n 0)

.tran 20p 560n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata train_waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq_f)
.endc
.end
