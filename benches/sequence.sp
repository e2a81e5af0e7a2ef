* sequence: scripted photon, gate and reset cases
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.param vdt=1.08

* case times, placed from a first event that the control block runs alone
.param hold_mid=5n reset_mid=9n trip=10n restored=11n timer_end=8n
.param photon_a=60n hold_a=150n reset_a=250n tail_a=350n dead_a=450n burst_a=550n
.param gate_hold_a=650n gate_reset_a=800n gate_short_a=950n gated=1050n

* gate: release, assert in hold, in reset, a pulse shorter than the reset, a long hold
VGATE gate_src 0 PWL(0 0 2n {vdd} 30n {vdd} 30.1n 0
+ {gate_hold_a+hold_mid} 0 {gate_hold_a+hold_mid+0.1n} {vdd} {gate_hold_a+hold_mid+30n} {vdd} {gate_hold_a+hold_mid+30.1n} 0
+ {gate_reset_a+reset_mid} 0 {gate_reset_a+reset_mid+0.1n} {vdd} {gate_reset_a+reset_mid+20n} {vdd} {gate_reset_a+reset_mid+20.1n} 0
+ {gate_short_a+timer_end+0.5n} 0 {gate_short_a+timer_end+0.6n} {vdd} {gate_short_a+timer_end+0.9n} {vdd} {gate_short_a+timer_end+1n} 0
+ {gated} 0 {gated+0.1n} {vdd} {gated+1000n} {vdd} {gated+1000.1n} 0)

* photons: one each, then the second of each pair in hold, in reset before and after DET falls,
* at the restored anode plus 0.2 ns, a burst, one after each gate case, one gated off, one after release
VPHOTON photon 0 PWL(0 0
+ {photon_a} 0 {photon_a+50p} 1 {photon_a+150p} 1 {photon_a+200p} 0
+ {hold_a} 0 {hold_a+50p} 1 {hold_a+150p} 1 {hold_a+200p} 0
+ {hold_a+hold_mid} 0 {hold_a+hold_mid+50p} 1 {hold_a+hold_mid+150p} 1 {hold_a+hold_mid+200p} 0
+ {reset_a} 0 {reset_a+50p} 1 {reset_a+150p} 1 {reset_a+200p} 0
+ {reset_a+reset_mid} 0 {reset_a+reset_mid+50p} 1 {reset_a+reset_mid+150p} 1 {reset_a+reset_mid+200p} 0
+ {tail_a} 0 {tail_a+50p} 1 {tail_a+150p} 1 {tail_a+200p} 0
+ {tail_a+trip+0.1n} 0 {tail_a+trip+0.15n} 1 {tail_a+trip+0.25n} 1 {tail_a+trip+0.3n} 0
+ {dead_a} 0 {dead_a+50p} 1 {dead_a+150p} 1 {dead_a+200p} 0
+ {dead_a+restored+0.2n} 0 {dead_a+restored+0.25n} 1 {dead_a+restored+0.35n} 1 {dead_a+restored+0.4n} 0
+ {burst_a} 0 {burst_a+50p} 1 {burst_a+150p} 1 {burst_a+200p} 0
+ {burst_a+restored+1n} 0 {burst_a+restored+1.05n} 1 {burst_a+restored+1.15n} 1 {burst_a+restored+1.2n} 0
+ {burst_a+2*restored+2n} 0 {burst_a+2*restored+2.05n} 1 {burst_a+2*restored+2.15n} 1 {burst_a+2*restored+2.2n} 0
+ {gate_hold_a} 0 {gate_hold_a+50p} 1 {gate_hold_a+150p} 1 {gate_hold_a+200p} 0
+ {gate_hold_a+80n} 0 {gate_hold_a+80.05n} 1 {gate_hold_a+80.15n} 1 {gate_hold_a+80.2n} 0
+ {gate_reset_a} 0 {gate_reset_a+50p} 1 {gate_reset_a+150p} 1 {gate_reset_a+200p} 0
+ {gate_reset_a+70n} 0 {gate_reset_a+70.05n} 1 {gate_reset_a+70.15n} 1 {gate_reset_a+70.2n} 0
+ {gate_short_a} 0 {gate_short_a+50p} 1 {gate_short_a+150p} 1 {gate_short_a+200p} 0
+ {gate_short_a+60n} 0 {gate_short_a+60.05n} 1 {gate_short_a+60.15n} 1 {gate_short_a+60.2n} 0
+ {gated+500n} 0 {gated+500.05n} 1 {gated+500.15n} 1 {gated+500.2n} 0
+ {gated+1050n} 0 {gated+1050.05n} 1 {gated+1050.15n} 1 {gated+1050.2n} 0)

* runs from the control block
.control
set wr_singlescale
set wr_vecnames

* time the first event alone
tran 20p 120n 0 50p uic
meas tran first_supply FIND v(vdd_src) AT=10n
let half = first_supply / 2
meas tran first_photon WHEN v(photon)=0.5 RISE=1 FROM=50n
meas tran first_tend WHEN v(xdut.tend)=$&half RISE=1 FROM=first_photon
meas tran first_mid WHEN v(anode)=1.5 FALL=1 FROM=first_tend
meas tran first_trip WHEN v(xdut.det)=$&half FALL=1 FROM=first_tend
meas tran first_restored WHEN v(anode)=0.125 FALL=1 FROM=first_tend

* place the cases and run them all
let hold_mid = (first_tend - first_photon) / 2
let timer_end = first_tend - first_photon
let reset_mid = first_mid - first_photon
let trip = first_trip - first_photon
let restored = first_restored - first_photon
alterparam hold_mid = $&hold_mid
alterparam timer_end = $&timer_end
alterparam reset_mid = $&reset_mid
alterparam trip = $&trip
alterparam restored = $&restored
reset
tran 20p 2150n 0 0.1n uic
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f) v(xdut.xdet.sense)
.endc
.end
