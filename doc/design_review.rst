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
       (test_resonator_lifts_the_ideal_loop), tran bench (sndr_ideal_db),
       model bench (sndr_db and sndr_ideal_db at three tones);
       ``tests/test_model.py`` (g = 0 gives plain double integration).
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
     - Model bench (Gm1's transfer curve at every corner, full_scale_v,
       input_noise_uv, hd3_dbc), power row.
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
     - rccal_error, loop_rc; the model bench fits C1 and C2 from the
       pulse response at the code that the modulator's start-up latches.
   * - The IREF pin current in power-down is neither defined nor measured.
     - serious
     - With EN low the IREF input path is open. The power-down bench feeds
       the pin from a compliance-limited source on its own supply and adds
       the pin current to idd_ua.
     - powerdown bench (idd_ua, iref_ua).

Review of the first whole modulator
-----------------------------------

These cases came from a reading of the first whole modulator at tt on the
schematic, with a .noise of the first integrator, Gm1's HD3 with its
outputs held, and an ideal-loop study of each error beside the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first integrator's in-band input noise is 204 to 242 uV rms,
       flicker-dominated, as large as the quantization noise.
     - serious
     - Gm1's tails degenerated by res_high_po and biased from a like
       reference, a low-threshold input pair, DAC sources and their bias
       copies over 70 kOhm: 106.6 uV at tt at 200 MHz, still above 100 uV
       after five recorded attempts, so the row stands in
       ``signoff/pending``.
     - frontend bench (noise_uv at every corner and range), the project's
       row frontend_noise; tran with noise sources sized from .noise.
   * - The tran bench's tone puts HD3 out of band, so Gm1's -62 dBc at
       ss_cold is never seen.
     - serious
     - Tones of at most 10 cycles per 2048-cycle record; Gm1's HD3 held to
       -66 dBc at every corner.
     - tran (hd3_dbc); frontend bench (hd3_dbc), row frontend_hd3.
   * - The calibration truncates (-3.36% at ss_cold) and runs out of range
       at ff_hot.
     - serious
     - The replica sits half a code low so that the search rounds, the
       calibration has a comparator of its own, clocked when the charge
       switch opens, and the banks span 31 to 35 codes of their nominal.
     - rccal_error and rccal_error_mismatch; loop_rc.
   * - Mismatch leaves 2.4 ps of margin on delay_spread_mismatch before any
       wiring.
     - moderate
     - Faster D and DB pull-downs in the retiming drivers: 15.5 ps worst
       of 8 samples on the schematic with the clock gate, buffer and wire
       loads in place.
     - delay_spread_mismatch; ``runs/edge-skew.md``.
   * - The loop was solved for a 150 ps flip-flop delay while the circuit
       has 258 ps at tt.
     - moderate
     - The loop is solved at the measured delay; the delay bench prints rho
       at every corner, from the CLK pin. On the extracted core rho is
       0.5803 at tt, and the loop is solved there: R0 6.78 kOhm, a0 1.044.
     - delay bench (rho, tff_ps); ``tests/test_delay.py``
       (test_loop_delay_from_the_sampling_edge); ``tests/test_looprc.py``
       (design rho); ``runs/loop-resolve.md`` (ideal loop, old and new a0).
   * - CI has spent its time before layout, model and logic arrive.
     - moderate
     - Every bench's CPU time is recorded from the final clean-clone run.
       ngspice's bypass in the whole-modulator and startup decks cut the
       run on the drawn core from 94.9 to 62.0 and 73.8 minutes (two
       clean-clone runs of the same decks).
     - ``runs/ci-benches.md``, ``runs/ci-time.md``.
   * - One R0 serves both ranges, so a0 is 5% high at 50 MHz.
     - minor
     - None needed for the rows; the model is to judge it. Solved at the
       drawn delay, a0 is 11% high at 50 MHz; the ideal loop loses up to
       1.1 dB there and stays above 60 dB.
     - model bench at 50 MHz (sndr_db, a0); listed in ``signoff/pending``
       (range-trim); ``runs/loop-resolve.md``.
   * - The trim corrects the MIM bank, not the loop's RC, whose
       parasitics do not follow the code.
     - serious
     - Trim steps and range sized from each bank's trimmed share of its
       node; the replica matched to the loop. loop_rc measures C1 and C2
       in place at the latched code: within 1.1% at every corner and range
       on the schematic.
     - loop_rc bench (C1 and C2 measured in place at the latched code),
       the project's row loop_rc.
   * - A 256-bit DC mean cannot see the loop's dynamics, and some model
       elements have no block run.
     - serious
     - The model's loop elements (C1, C2, Gm2, Gm3, leakage, R0 and q's
       gain from x2) are fitted from the sampled pulse response of
       pipsa_mod2 as built, comparator path opened, at the latched trim
       code; the DAC switch nodes' capacitance, which takes charge from
       x1 and x2 at each edge, is measured in a block run of its own; the
       tran bench runs the model on its four stimuli and their own noise.
       Clean-clone CI run of 47a75ac: model_tran 0.21 dB, model_pulse at
       most 1.32%.
     - the project's rows model_pulse (2%), model_tran (1 dB) and
       loop_coefficients; the planted fault r0_digits_swapped.
   * - The difference between rising and falling DAC edges is distortion
       that no row sees, and D and DB had no wire load in the modulator.
     - serious
     - Equal estimated D and DB loads in pipsa_mod2 and the delay bench;
       each DAC's rise-fall difference printed; DAC1's held to 10 ps. The
       comparator, flip-flop and DAC unit are drawn, and the delay bench
       runs on their extracted netlists; the D and DB trunk between the
       units is still an estimated load.
     - delay bench (dac1_rise_fall_ps and the other DACs'), the project's
       rows dac1_rise_fall and dac1_rise_fall_mismatch; the model's delay
       tables per DAC and decision direction at every corner and sample
       (sndr, sndr_mismatch); ``tests/test_model.py`` (21 ps on DAC1 gives
       HD2 near -60 dBc).
   * - The loop delay follows the CLK duty cycle, and the delay bench
       bypassed the clock gate and buffer.
     - serious
     - The delay bench drives the core through pipsa_clkgate from the CLK
       pin; the README's ports table states 47 to 53% duty.
     - delay bench (tff_ps from the pin, clock_buffer_ps, rho);
       ``runs/clock-duty.md``; the project's row sndr_duty (model at 47%
       and 53%).
   * - The front-end noise bench cancels the DAC's shared bias noise by
       steering the units 8 each way.
     - serious
     - The frontend bench runs .noise with all 16 units one way as well as
       8 each way; the model carries the DAC bias share as noise on I1
       times the DAC state, and tran injects it at IREF.
     - frontend bench (noise_uv with the units one way).
   * - A fixed 10 uA IREF moves the full scale, and a DC input at 0.75
       of full scale misses the start-up time.
     - serious
     - IREF specified from a bandgap over res_high_po, start-up stated up
       to 0.3 of full scale.
     - startup bench.
   * - After a supply ramp the hold releases x2 off zero and both common
       modes unsettled, so start-up misses 500 ns at ss_cold.
     - minor
     - nfet beside the reset pfet; CMFB tails and degeneration boosted
       while rst is high.
     - startup_ramp bench.
