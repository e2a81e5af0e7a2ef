* sequence: scripted photon, gate and reset cases
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.param vdt=1.08

* case times, placed from a first event that the control block runs alone
.param hold_mid=5n reset_early=8n reset_mid=9n reset_late=9.5n trip=10n restored=11n timer_end=8n reset_on=8.5n
.param photon_a=25n hold_a=65n reset_a=105n early_a=145n late_a=185n tail_a=225n dead_a=265n burst_a=305n
.param gate_hold_a=350n gate_reset_a=430n gate_short_a=505n gate_pulse_a=570n
.param glitch_tt_a=45n glitch_ss_a=85n glitch_tt=0.29n glitch_ss=0.44n

* gate: release, assert in hold, in reset, a pulse shorter than the reset, a pulse early in the reset,
* and a short pulse on the armed pixel 20 ns after each of the first two cases, which the quench
* shifter can stretch into a runt quench that lifts the anode. These are 0.29 ns and 0.44 ns wide at
* half VDD, with the edges of a kit sg13g2_buf_1 at tt 27 C (0.13 ns up, 0.09 ns down) and at ss_cold
* 85 C (0.18 ns up, 0.13 ns down).
VGATE gate_src 0 PWL(0 0 2n {vdd} 12n {vdd} 12.1n 0
+ {glitch_tt_a} 0 {glitch_tt_a+0.13n} {vdd} {glitch_tt_a+0.02n+glitch_tt} {vdd} {glitch_tt_a+0.11n+glitch_tt} 0
+ {glitch_ss_a} 0 {glitch_ss_a+0.18n} {vdd} {glitch_ss_a+0.025n+glitch_ss} {vdd} {glitch_ss_a+0.155n+glitch_ss} 0
+ {gate_hold_a+hold_mid} 0 {gate_hold_a+hold_mid+0.1n} {vdd} {gate_hold_a+hold_mid+30n} {vdd} {gate_hold_a+hold_mid+30.1n} 0
+ {gate_reset_a+reset_mid} 0 {gate_reset_a+reset_mid+0.1n} {vdd} {gate_reset_a+reset_mid+20n} {vdd} {gate_reset_a+reset_mid+20.1n} 0
+ {gate_short_a+timer_end+0.5n} 0 {gate_short_a+timer_end+0.6n} {vdd} {gate_short_a+timer_end+0.9n} {vdd} {gate_short_a+timer_end+1n} 0
+ {gate_pulse_a+reset_on+0.3n} 0 {gate_pulse_a+reset_on+0.35n} {vdd} {gate_pulse_a+reset_on+1.05n} {vdd} {gate_pulse_a+reset_on+1.1n} 0)

* photons: one each, then the second of each pair in hold, in reset early, midway and late before the
* trip, just after the trip, at the restored anode plus 0.2 ns, a burst, one gated off and one after
* each gate case
VPHOTON photon 0 PWL(0 0
+ {photon_a} 0 {photon_a+50p} 1 {photon_a+150p} 1 {photon_a+200p} 0
+ {hold_a} 0 {hold_a+50p} 1 {hold_a+150p} 1 {hold_a+200p} 0
+ {hold_a+hold_mid} 0 {hold_a+hold_mid+50p} 1 {hold_a+hold_mid+150p} 1 {hold_a+hold_mid+200p} 0
+ {reset_a} 0 {reset_a+50p} 1 {reset_a+150p} 1 {reset_a+200p} 0
+ {reset_a+reset_mid} 0 {reset_a+reset_mid+50p} 1 {reset_a+reset_mid+150p} 1 {reset_a+reset_mid+200p} 0
+ {early_a} 0 {early_a+50p} 1 {early_a+150p} 1 {early_a+200p} 0
+ {early_a+reset_early} 0 {early_a+reset_early+50p} 1 {early_a+reset_early+150p} 1 {early_a+reset_early+200p} 0
+ {late_a} 0 {late_a+50p} 1 {late_a+150p} 1 {late_a+200p} 0
+ {late_a+reset_late} 0 {late_a+reset_late+50p} 1 {late_a+reset_late+150p} 1 {late_a+reset_late+200p} 0
+ {tail_a} 0 {tail_a+50p} 1 {tail_a+150p} 1 {tail_a+200p} 0
+ {tail_a+trip+0.1n} 0 {tail_a+trip+0.15n} 1 {tail_a+trip+0.25n} 1 {tail_a+trip+0.3n} 0
+ {dead_a} 0 {dead_a+50p} 1 {dead_a+150p} 1 {dead_a+200p} 0
+ {dead_a+restored+0.2n} 0 {dead_a+restored+0.25n} 1 {dead_a+restored+0.35n} 1 {dead_a+restored+0.4n} 0
+ {burst_a} 0 {burst_a+50p} 1 {burst_a+150p} 1 {burst_a+200p} 0
+ {burst_a+restored+1n} 0 {burst_a+restored+1.05n} 1 {burst_a+restored+1.15n} 1 {burst_a+restored+1.2n} 0
+ {burst_a+2*restored+2n} 0 {burst_a+2*restored+2.05n} 1 {burst_a+2*restored+2.15n} 1 {burst_a+2*restored+2.2n} 0
+ {gate_hold_a} 0 {gate_hold_a+50p} 1 {gate_hold_a+150p} 1 {gate_hold_a+200p} 0
+ {gate_hold_a+60n} 0 {gate_hold_a+60.05n} 1 {gate_hold_a+60.15n} 1 {gate_hold_a+60.2n} 0
+ {gate_reset_a} 0 {gate_reset_a+50p} 1 {gate_reset_a+150p} 1 {gate_reset_a+200p} 0
+ {gate_reset_a+reset_mid+10n} 0 {gate_reset_a+reset_mid+10.05n} 1 {gate_reset_a+reset_mid+10.15n} 1 {gate_reset_a+reset_mid+10.2n} 0
+ {gate_reset_a+55n} 0 {gate_reset_a+55.05n} 1 {gate_reset_a+55.15n} 1 {gate_reset_a+55.2n} 0
+ {gate_short_a} 0 {gate_short_a+50p} 1 {gate_short_a+150p} 1 {gate_short_a+200p} 0
+ {gate_short_a+45n} 0 {gate_short_a+45.05n} 1 {gate_short_a+45.15n} 1 {gate_short_a+45.2n} 0
+ {gate_pulse_a} 0 {gate_pulse_a+50p} 1 {gate_pulse_a+150p} 1 {gate_pulse_a+200p} 0
+ {gate_pulse_a+45n} 0 {gate_pulse_a+45.05n} 1 {gate_pulse_a+45.15n} 1 {gate_pulse_a+45.2n} 0)

* runs from the control block
.control
set wr_singlescale
set wr_vecnames

* time the first event alone
save v(vdd_src) v(vddh_src) v(photon) v(anode) v(xdut.r_h) v(xdut.det) v(xdut.tend)
tran 20p 55n 0 0.1n uic
meas tran first_supply FIND v(vdd_src) AT=10n
meas tran first_high FIND v(vddh_src) AT=10n
let half = first_supply / 2
let half_high = first_high / 2
meas tran first_photon WHEN v(photon)=0.5 RISE=1 FROM=20n
meas tran first_tend WHEN v(xdut.tend)=$&half RISE=1 FROM=first_photon
meas tran first_on WHEN v(xdut.r_h)=$&half_high RISE=1 FROM=first_tend
meas tran first_early WHEN v(anode)=2.3 FALL=1 FROM=first_tend
meas tran first_mid WHEN v(anode)=1.5 FALL=1 FROM=first_tend
meas tran first_late WHEN v(anode)=0.6 FALL=1 FROM=first_tend
meas tran first_trip WHEN v(xdut.det)=$&half FALL=1 FROM=first_tend
meas tran first_restored WHEN v(anode)=0.125 FALL=1 FROM=first_tend

* place the cases and run them all
let hold_mid = (first_tend - first_photon) / 2
let timer_end = first_tend - first_photon
let reset_on = first_on - first_photon
let reset_early = first_early - first_photon
let reset_mid = first_mid - first_photon
let reset_late = first_late - first_photon
let trip = first_trip - first_photon
let restored = first_restored - first_photon
alterparam hold_mid = $&hold_mid
alterparam timer_end = $&timer_end
alterparam reset_on = $&reset_on
alterparam reset_early = $&reset_early
alterparam reset_mid = $&reset_mid
alterparam reset_late = $&reset_late
alterparam trip = $&trip
alterparam restored = $&restored
reset
save v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f) v(xdut.r_h) @b.xspad.baval[i]
tran 20p 650n 0 0.1n uic
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f) v(xdut.r_h) @b.xspad.baval[i]
.endc
.end
