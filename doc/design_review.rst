Design review
=============

The plan of record was reviewed before design work by reviewers who saw only the requirements and the
plan, and a second set of cases was found later by reading the plan against the specification. Each
case that held is listed below with its fix and the testbench or run that covers it. Rows and
figures named in the last column are in ``signoff/aqc.toml`` (the project's rows) or in the locked
limits. Where a case is not covered yet, its entry in ``signoff/pending`` says so.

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
     - Each transient caps its step at what its edges need (20 ps in ``event`` to 0.5 ns in
       ``startup``), with finer steps left to the simulator's error control.
     - CI time, recorded in the README
   * - 7
     - The shifters are sized for ss_cold but never run with VDD low and VDDH high: at
       1.08 V against 3.63 V the cross-coupled PMOS is about 1.7 times stronger while the
       pull-downs gain nothing, so the quench can come late. The opposite pair (1.32 V, 2.97 V)
       shortens the sequencer's delays while the reset switch is weakest.
     - serious
     - The shifters are sized at VDD 1.08 V against VDDH 3.63 V. Both opposite supply pairs run
       the ``event`` and ``sequence`` testbenches at -20 C and 85 C.
     - Rows quench, reset, dead_short and function at ``vdd_low_vddh_high`` (ss) and
       ``vdd_high_vddh_low`` (ff)
   * - 8
     - Only the leaves would get layout keys. The testbenches include the hand-written
       ``aqc_pixel.sp`` with estimated wire loads, so a swapped top-level wire or an extra
       0.2 pF on the anode route would pass every row.
     - serious
     - The top cell ``aqc_pixel`` gets its own layout key with DRC and LVS, and the binding rows
       run on its extracted netlist without the estimated wire loads.
     - Not built yet: the layout item in ``signoff/pending``
   * - 9
     - SENSE drives only MOS gates, so the clamp's subthreshold current charges it above
       VCLAMP less the threshold during a long hold, towards 1.6 V at ff_hot, beyond the sg13_lv
       rating.
     - moderate
     - A long sg13_hv NMOS bleed from SENSE to VSS, gated by VDD, sinks the clamp's
       subthreshold current.
     - ``sequence`` holds GATE high for 1 us and prints the highest SENSE level (row
       sense_level, 1.32 V)
