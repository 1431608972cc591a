Design review
=============

Each row is a case worked through the plan before design work, from the
specification and the plan alone, that failed: headroom, range, stability,
start-up and budgets at the worst corner. A second set of cases came from a
later reading of the same two documents. Each row gives what we changed and
the run that now covers it. A covering run that is not
built yet is named as pending, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ideal single-bit double-integration loop gives 54.9 to 56.4 dB
       at -4 dBFS and OSR 32, below the 56 dB rows before any circuit
       error.
     - serious
     - Resonator Gm3 from x2 into x1 puts the NTF zeros at plus and minus
       f_B/sqrt(3), which lifts the ideal loop to about 59 dB. The solver
       keeps g = 0 as a test case.
     - ``tests/test_loop.py``, ``tests/test_sndr.py``
       (test_resonator_lifts_the_ideal_loop), tran bench (sndr_ideal_db);
       the model bench is pending.
   * - Every coefficient moves with R*C/Ts; at ff_hot RC is 0.78 of nominal
       and the ideal loop falls below 50 dB.
     - serious
     - 4-bit trim of C1, C2 and a replica bank, set by a successive
       approximation of a replica res_high_po and cap_mim_m3_1 during the
       24-cycle hold.
     - rccal bench (code and residual RC error at every corner and range),
       startup bench (the code settles inside the hold).
   * - One 2048-sample transistor record scatters from 50 to 66 dB with
       tone and phase.
     - serious
     - Four 2048-cycle records at different start phases, in-band noise
       summed, the ideal loop's figure printed beside it.
     - tran bench (sndr_db, sndr_ideal_db).
   * - With mismatch, a comparator offset of several mV hides the slow
       small-input case from the delay bench.
     - serious
     - The delay bench finds the trip point by bisection to 10 uV with the
       clock running, then steps 0.1 to 100 mV on both sides of it.
     - delay bench, row delay_spread_mismatch; ``tests/test_delay.py``.
   * - A single-ended retiming flip-flop switches the DAC at different times
       for rising and falling decisions (60 ps at ss_cold).
     - serious
     - Differential falling-edge sense-amplifier flip-flop with a
       symmetric output latch and mirrored drivers for D and DB.
     - delay bench (spread_ps per DAC, rise_fall_ps); planted fault
       ``retime_on_comparator_edge``.
   * - Gm1 at 110 uA a side misses -75 dBc HD3 and the noise line.
     - serious
     - Tails of 150 uA a side and a 41 nV/rtHz noise budget.
     - Block characterisation of Gm1 (pending as a bench of the model),
       power row.
   * - The whole modulator holds several hundred devices, so CI does not
       fit 30 minutes as first planned.
     - serious
     - Device count and CPU time per period recorded from the first
       whole-modulator run, ``minutes`` set on the long benches.
     - ``runs/`` records.
   * - x1 and x2 swing beyond 0.3 V and 0.25 V between samples.
     - minor
     - C1 raised to about 4 pF effective, DAC2, DAC0 and R0 re-solved.
     - tran (x1_peak_v, x2_peak_v) and agree (swing_peak_v).
   * - A standard-cell flip-flop's delay drifts by 370 ps over the
       corners, which moves rho and a0.
     - minor
     - The differential retiming stage keeps the delay near 150 ps.
     - delay bench (delay_ps, tff_ps at every corner).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica charges for a fixed number of cycles, so at 50 MHz it
       charges for four time constants and the trim runs to its end.
     - serious
     - The replica bank follows RANGE with the same four-times rule as C1
       and C2, so charge time over RC is equal in both ranges.
     - rccal bench at both ranges and every corner, the project's row
       rccal_error.
   * - No row depends on the trim code that the calibration produces, so a
       stuck code passes every row.
     - serious
     - The rccal row judges the code at every corner, and the loop_rc row
       judges C1 and C2 in place at the code that the whole modulator's
       start-up latches. The model must take C1 and C2 at that code.
     - rccal_error, loop_rc; the model part is pending.
   * - The IREF pin current in power-down is neither defined nor measured.
     - serious
     - With EN low the IREF input path is open. The power-down bench feeds
       the pin from a compliance-limited source on its own supply and adds
       the pin current to idd_ua.
     - powerdown bench (idd_ua, iref_ua).
