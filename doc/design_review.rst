Design review
=============

The plan of record was reviewed before design work by reviewers who saw only the requirements and the
plan (cases 1 to 6). The first landing, every block at transistor level on the schematic, was reviewed
from its netlists, testbenches and waveforms at ss_cold 85 C, with a Poisson photon train at
80 Mphoton/s that the testbenches do not contain (cases 7 to 11), and the changed plan was reviewed
once more by a reviewer who had no part in it (cases 12 to 16). Cases 17 to 19 were found by reading
the plan against the specification, and case 20 by ramping the supplies slowly with GATE low. The
landing with the drawn core was reviewed from a fresh clone's CI run, its waveforms at ss_cold 85 C,
and Poisson trains, GATE toggling, V_DT steps and slow supply ramps that the testbenches do not
contain, and the plan for the whole layout and the four-pixel group went to one more reviewer who
had no part in it (cases 21 to 31). Case 32 was found by reading every device's gate voltage on the
extracted pixel against the process specification's ratings, and case 33 by putting short GATE
pulses on an armed pixel. Each case that held is listed below with its fix and the
testbench or run that covers it. Rows and figures named in the last column are in
``signoff/aqc.toml`` (the project's rows) or in the locked limits. Where a case is not covered yet,
its entry in ``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - A photon in the reset pulse, once the anode is below breakdown: the reset NMOS holds a
       1.5 mA to 3.5 mA avalanche with the anode near 0.7 V to 1.8 V, DET stays high, and a reset
       of fixed length t_R blocks the set, so the count is late by several nanoseconds.
     - serious
     - The reset ends on the anode. The re-arm flag F is set when DET falls while Q is low, F
       unblocks the set, and R ends a short tail after F. t_R in the sequencer is only a
       time-out. An avalanche after the trip is counted at once, and one before the trip is
       counted when the time-out ends R.
     - ``sequence`` (photon in reset before and after DET falls, photon at the restored anode
       plus 0.2 ns) at every corner and temperature (function_corners); ``train``
       (function_typical)
   * - 2
     - The timer's short end and the reset switch are slowest hot, not cold, while a fixed minimum
       current is strongest cold, so the worst corners are ss at 85 C (short end, reset,
       start-up) and ff at -20 C (long end).
     - serious
     - Every timing and function row runs at -20 C, 27 C and 85 C at each process corner. The
       timer's minimum current is a long sg13_hv device, which turned out weakest at ss -20 C,
       so the long hold there is part of the start-up budget.
     - ``event``, ``hold_long``, ``sequence``, ``startup`` at nine corner and temperature points
   * - 3
     - No break-before-make: the quench PMOS and the reset NMOS overlap by 0.2 ns to 1 ns on each
       reset, and with certainty when GATE or a new hold raises Q during R, drawing about 1 pC
       from VDDH a cycle.
     - moderate
     - Interlock by sensing both ways. Each shifter has a 1.2 V output OFF that is high only when
       its Y output is below the NMOS threshold and its YB output is above VDDH less the PMOS
       threshold. R waits for the quench shifter's OFF (QOFF), and the quench drive waits for
       the reset shifter's OFF (ROFF).
     - ``event`` prints the VDDH charge while both switch gates are past threshold (row
       shoot_through, 0.1 pC); ``sequence`` asserts GATE in reset
   * - 4
     - VDDH up before VDD: both pull-downs of each shifter are off and each cross-coupled pair
       settles on its own imbalance, so both switches can be on together and draw milliamperes
       from VDDH.
     - moderate
     - Each shifter has weak pulls powered from VDDH alone that bring it to the state of a low
       input while VDD is absent, also from the opposite state.
     - ``startup``: VDDH first with both shifters forced on by ``.ic`` and with both forced off;
       prints the VDDH current while VDD is absent (row vddh_absent_current, 10 uA)
   * - 5
     - SPAD bias present while VDDH is absent: the quench PMOS's drain junction clamps the anode
       (about 1.6 V with the avalanche current in ``startup`` at tt), the avalanche cannot quench
       and each timer cycle counts again.
     - moderate
     - The datasheet sets the power sequence (VDDH before the SPAD bias). The pixel must recover
       to armed once VDDH rises.
     - ``startup``: VDD first, a photon before VDDH rises, armed within the start-up row
   * - 6
     - CI time: whole-pixel transients with a 1 ps step cap take hours on 8 cores.
     - moderate
     - Each transient caps its step at what its edges need (0.1 ns in ``event`` to 0.5 ns in
       ``startup``), with finer steps left to the simulator's error control.
     - CI time, recorded in the README
   * - 7
     - A photon in the reset while the anode is between the breakdown point (2.5 V) and the
       detector's trip (0.42 V): the reset NMOS holds a 2.1 mA avalanche with the anode at 1.45 V
       until the time-out ends R, 13 ns at ss_cold 85 C. About 25 pC flows and the count comes
       12 ns late, a wrong arrival time for a fluorescence pixel. In the 80 Mphoton/s train one
       dead time stretched to 67 ns.
     - serious
     - The reset is aborted. A replica of the reset path in ``switch`` raises RLATE 1.4 to 1.7
       times later than a normal reset's DET fall. RLATE ends R and enables the set, so an
       avalanche that still holds DET high is counted and quenched (1.70 ns and 4.67 pC at
       worst, extracted leaves).
     - ``sequence``: photons in the reset early, midway and late before the trip, at every corner
       and temperature and at both supply crossings (rows reset_avalanche_latency, 3 ns, and
       reset_avalanche_charge, 6 pC)
   * - 8
     - The reset gate stays on 1.6 ns after the anode is restored (ss_cold 85 C), and F is set
       0.05 ns to 0.25 ns after the anode's 125 mV point, so a photon there is counted up to
       1.5 ns late.
     - moderate
     - The reset tail is removed and R falls from the F set itself, so the lag at ss_cold 85 C
       went from 1.76 ns to 1.06 ns. The reset switch opens with the anode within 45 mV of
       ground at every point.
     - ``event`` prints the re-arm lag (anode at 125 mV to R_H below 0.5 V); ``sequence`` prints
       the count latency of the photon at the restored anode plus 0.2 ns (printed figures)
   * - 9
     - At a fixed V_DT the dead time spreads 2.3 times over the corners at the short end and 3.9
       times at the long end, and near 50 ns it moves 10% for 10 mV of V_DT, so a dead time
       cannot be set from a number alone.
     - moderate
     - No row. The model gives V_DT for a wanted dead time at each corner and temperature, and
       the datasheet plots dead time against V_DT at every corner.
     - ``tests/test_model.py`` (V_DT for a wanted dead time); ``make model-record`` writes the
       model's V_DT for 20, 50 and 100 ns at every corner and temperature and its dead time
       against the transistors' at seven V_DT (``doc/data/``); the datasheet's dead-time curves
   * - 10
     - The quench starts 1.1 ns after DET at ss_cold 85 C, after the avalanche has stopped by
       itself, so the stretch quench of 1.5 ns is missed at VDD 1.08 V with VDDH 3.63 V
       (1.66 ns).
     - minor
     - Margin, not a fault. A faster quench shifter is the lever if the stretch row is wanted.
     - ``event``: quench_fast (stretch) and the crossing row quench_vdd_low_vddh_high
   * - 11
     - CI took 21 minutes in a fresh clone, and the ``sequence`` testbench at ff 85 C with VDDH
       2.97 V alone ran over 5 minutes. Extracted netlists, block testbenches and faults add to it.
     - moderate
     - The scripted cases were packed into 760 ns, and the 1 us GATE hold moved to its own
       testbench, ``gate_hold``, which runs in parallel with coarser steps.
     - CI time and each testbench's time in the README
   * - 12
     - The abort delay has little room at ss 85 C with VDD 1.08 V and VDDH 3.63 V: a VDD gate
       chain is 1.48 times faster at VDD 1.32 V while the anode falls slower at VDDH 2.97 V, and
       a short GATE pulse in the reset stalls the anode. Waiting for the shifter to open R_H
       after the abort adds about 0.8 ns of avalanche.
     - serious
     - The replica is a twentieth of the reset NMOS on the same gate, discharging a MIM from
       VDDH, so it tracks both supplies. It starts from R_H and is recharged whenever R_H falls.
       R_H is not discharged directly, because the worst charge is 4.67 pC without it. The F set
       also needs ROFF or Qd low, since a short GATE pulse otherwise left a runt quench pulse.
     - ``sequence``: a 0.8 ns GATE pulse 0.3 ns after R_H rises, with function_corners and the
       crossing function rows; the latency and charge rows above; ``switch`` block row
       switch_rlate_margin (1.7 or more)
   * - 13
     - A re-arm flag taken from the anode would set H while DET still lags the anode by 0.2 ns
       to 0.3 ns, so every reset would end in a count.
     - serious
     - F is set only by DET falling while Q is low. The abort and the reset's end may follow
       other signals, but neither enables the set from the anode.
     - ``sequence`` errors at every point (function_corners); ``event`` re-arm lag
   * - 14
     - The leaves' analog configurations were thought to fail the lock check, the top would get
       no DRC, and rows would read "extracted" while the wiring between blocks is estimated.
     - moderate
     - A configuration that includes no locked limits passes the lock check. Each drawn cell has
       its own analog configuration, the top among them, and a figure says "extracted" only where
       the whole pixel was simulated from its extraction.
     - ``signoff run`` on every analog configuration in ``signoff/``; the source column of the
       README's results
   * - 15
     - The mask chain as planned had no reset and no update latch, so its output is unknown after
       reset and bits passing through the chain reach the gate input while shifting.
     - moderate
     - A reset clears the chain and the latch, and the latch loads only on an update strobe.
     - logic_reset and logic_bench (``logic``, Icarus, with a power-up from unknown flops);
       the fault ``logic_mask_while_shifting``; the ``mask`` testbench (row mask_function at
       every corner), which shifts a 1 through the chain without update and counts the photon
       after it
   * - 16
     - CI would pass 30 minutes once faults, a 30-sample mismatch run and extracted netlists are
       added, because ``sequence`` took 48% of the summed run time.
     - moderate
     - ``sequence`` is shortened and split (case 11), and the circuit fault is aimed at a block
       testbench.
     - CI time and each testbench's time in the README
   * - 17
     - The shifters are sized for ss_cold but never run with VDD low and VDDH high: at
       1.08 V against 3.63 V the cross-coupled PMOS is about 1.7 times stronger while the
       pull-downs gain nothing, so the quench can come late. The opposite pair (1.32 V, 2.97 V)
       shortens the sequencer's delays while the reset switch is weakest.
     - serious
     - The shifters are sized at VDD 1.08 V against VDDH 3.63 V. Both opposite supply pairs run
       the ``event`` and ``sequence`` testbenches at -20 C and 85 C.
     - Rows quench, reset, dead_short and function at ``vdd_low_vddh_high`` (ss) and
       ``vdd_high_vddh_low`` (ff)
   * - 18
     - Only the leaves would get layout keys. The testbenches include the hand-written
       ``aqc_pixel.sp`` with estimated wire loads, so a swapped top-level wire or an extra
       0.2 pF on the anode route would pass every row.
     - serious
     - The top cell ``aqc_pixel`` gets its own layout key with DRC and LVS, and the binding rows
       run on its extracted netlist without the estimated wire loads.
     - ``signoff/aqc_pixel.toml`` (DRC, LVS, pixel_detection_delay, pixel_width); every pixel
       testbench of ``signoff/aqc.toml`` on the flat extraction of ``aqc_pixel``
   * - 19
     - SENSE drives only MOS gates, so the clamp's subthreshold current charges it above
       VCLAMP less the threshold during a long hold, towards 1.6 V at ff_hot, beyond the sg13_lv
       rating.
     - moderate
     - A long sg13_hv NMOS bleed from SENSE to VSS, gated by VDD, sinks the clamp's
       subthreshold current.
     - ``sequence`` holds GATE high for 1 us and prints the highest SENSE level (row
       sense_level, 1.32 V)
   * - 20
     - With GATE low while the supplies ramp, OUT rises as VDD passes its middle with no photon
       (one edge a pixel with VDD ramped over 1 us at tt, either supply first), which a counter
       takes as a count.
     - moderate
     - The power sequence holds GATE high until both supplies are up; the datasheet says so.
     - ``startup_gated``: both orders, VDD over 1 us, GATE held high and then released, at each
       corner (row startup_gated, no OUT edge)
   * - 21
     - A shared timer bias whose follower drain comes from an lv PMOS mirror on VDD cannot hold
       R_REF above about 0.6 V at VDD 1.08 V, so I_REF and the short dead time fall short at
       V_DT = 1.08 V, and a single-stage PMOS-input OTA cannot lift the follower's gate to the
       2.0 V it needs.
     - serious
     - I_REF is mirrored from VDDH by hv PMOS, the OTA's output swings towards VDDH, and its input
       pair's n-wells sit at VDDH.
     - Not built: the four-pixel group is later work
   * - 22
     - Each pixel's timer start in a shared-bias group kicks VB through the starving device's
       channel charge (about 10 fC against the 90 fC of a 50 ns ramp), so a neighbour's hold moves
       by several percent with a plain diode on VB.
     - serious
     - Keep the starving device's gate charge constant, or drive VB from a node with many times the
       pixel's gm.
     - Not built: the four-pixel group is later work
   * - 23
     - The group's pixel-to-pixel spread is the single pixel's, since the bias's offset is common
       to the four.
     - moderate
     - The budget reads no worse than the single pixel's (1.06% at tt) and 2% at every corner.
     - Not built: the four-pixel group is later work
   * - 24
     - At a fixed V_DT the group's R_REF x C_T alone spans about +22% and -19% over the corners,
       and a pixel's own minimum current does not scale with R x C.
     - moderate
     - The floor current comes from the bias through a second resistor, the untrimmed budget is
       +-30% over corners and +-15% over temperature, and R_REF may be trimmed from the chain.
     - Not built: the four-pixel group is later work
   * - 25
     - On a machine with two cores the summed simulation time of CI sets its length, and the
       extracted top adds nodes and devices to every pixel run.
     - moderate
     - The summed simulation time stays under 9000 s. The configurations share the cores without
       oversubscribing them. The start-up testbench runs each supply order on a pixel of its own,
       so that no run steps through another pixel's edges, and the sequence cases sit closer
       together. No timing row loses a corner, a temperature or a case.
     - ``tools/bench_times.py`` figures in the README, before and after the extracted top
   * - 26
     - On the flat extraction of the top, the testbenches' probes of inner nets (F, R, R_H, QN_H,
       SENSE) and the start-up testbench's ``.ic`` on the shifters' X and XB could name nothing.
     - moderate
     - Every probed inner net is labelled in its block's layout with its schematic name. The probes
       are rewritten to the flat names (``xdut.xseq.f`` to ``xdut.xseq_f``), and ``measure.py``
       reads either form. A probe that names nothing is an ngspice error, which voids the run.
     - Every pixel testbench of ``signoff/aqc.toml`` on the extracted top (``sequence``,
       ``gate_hold``, ``startup``, ``startup_gated``)
   * - 27
     - The kit's PCell library writes preprocessed modules to fixed names in the temp directory
       and deletes them, so two layout builds at once race. The timer configuration builds the
       layout for its two faults side by side and failed by chance in a fresh clone.
     - serious
     - Every layout script runs with a temp directory of its own (``make layout``).
     - ``signoff run signoff/timer.toml`` in two fresh clones, both SIGNOFF PASS
   * - 28
     - The datasheet's count-rate points lie up to 12% above the model's curve, and one 1 us train
       cannot tell a model error from Poisson spread.
     - moderate
     - The model's counter is fed each train's own photon times, and both counts are recorded side
       by side. They differ by one count at most.
     - ``make count-rate`` (``doc/data/count_rate.csv``) and the datasheet's plot
   * - 29
     - Supplies ramped over 10 us at ss_cold -20 C, VDDH first, stopped a pixel run with
       'timestep too small' at node vdd.
     - moderate
     - ``startup_gated`` with 10 us ramps runs at every corner and both temperature ends in either
       order. A stop was met only with a maximum step of 1 ns under gear, where the step control
       took a 0.49 ns step into the timer's Schmitt edge (``doc/failures.md``).
     - ``make slow-ramps`` (``doc/slow_ramps.md``)
   * - 30
     - The estimated wire loads assumed a 20 um by 40 um pixel, while the leaves alone take about
       2500 um2, so every pixel figure rested on that estimate.
     - moderate
     - The binding rows run on the flat extraction of the drawn top, and the README compares each
       estimated load with its extracted capacitance.
     - Every pixel testbench on the extracted top; ``make wire-loads`` and the README's table
   * - 31
     - With only the project's own keys left in ``signoff/pending``, ``signoff run
       signoff/aqc.toml`` ends with SIGNOFF PASS, while the README said that the verdict is
       SIGNOFF OPEN while rows stand there.
     - minor
     - The README says what the last line covers and what ``signoff/pending`` still lists.
     - The README
   * - 32
     - hv gates left the rails by up to 0.5 V, and 122 hv fingers swung full VDDH below rated L.
     - serious
     - Rated L throughout, YB sense behind a pass gate. X and XB still overshoot (3.88 V).
     - ``ratings`` (hv_gate_max, hv_short_full_swing)
  * - 33
    - A GATE pulse near 0.4 ns on an armed pixel gave a count with no photon (ss_cold 85 C).
    - minor
    - F is also held clear while QOFF is low, through the runt quench.
    - ``sequence`` (0.29 ns, 0.44 ns), ``seq_function``, ``make gate-pulses``
