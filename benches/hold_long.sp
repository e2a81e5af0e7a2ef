* hold_long: one photon at the longest dead time
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.param vdt=0

* power up with the gate high, release it to arm, then one photon
VGATE gate_src 0 PWL(0 0 2n {vdd} 12n {vdd} 12.1n 0)
VPHOTON photon 0 PWL(0 0 25n 0 25.05n 1 25.15n 1 25.2n 0)

* the hold is idle, so only the edges need fine steps
* Tighter truncation control keeps the step out of the timer's regenerative edge: with the default
* the run stopped with 'timestep too small' at ss_cold 27 C.
.option trtol=1
.tran 20p 700n 0 0.2n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(xdut.det) v(xdut.tend)
.endc
.end
