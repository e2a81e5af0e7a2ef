* gate_hold: a photon gated off in a 1 us hold
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.param vdt=1.08

* release the gate, one photon, hold for 1 us with a photon in it, release, one photon
VGATE gate_src 0 PWL(0 0 2n {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd} 1080n {vdd} 1080.1n 0)
VPHOTON photon 0 PWL(0 0 45n 0 45.05n 1 45.15n 1 45.2n 0 580n 0 580.05n 1 580.15n 1 580.2n 0
+ 1130n 0 1130.05n 1 1130.15n 1 1130.2n 0)

* The hold is idle, so only the edges need fine steps. With a 0.5 ns step limit the run stopped with
* 'timestep too small' in the first event at ff_hot 85 C.
.tran 20p 1160n 0 0.2n uic
.control
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f) v(xdut.xdet.sense)
run
wrdata waves.txt v(vdd_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f) v(xdut.xdet.sense)
.endc
.end
