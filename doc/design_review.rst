Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete
cases through it and reported only faults that they could show. The table
keeps each failing case, its severity, the fix now in the circuit or the reason
for none, and the run that covers it, with what that run printed.

Unless a row says otherwise, a run is
``signoff sim signoff/insigma.toml BENCH --corner CORNER --samples 0`` on the
schematic (kit models, junction areas and estimated wire loads, no layout),
made on 2026-12-22 from the sources of the commit that adds this file.
Figures at ss_cold and ff_hot and on mismatch samples come from the whole
``signoff run signoff/insigma.toml`` that ``.ci/run`` made on a clean clone
the same day.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run and result
   * - R0
     - blocker
     - A plain inner loop that is stable at 10 pF leaves the pin about 60 mV
       above its set point at 5 uA and 20 pF.
     - The steering cell returns what it removes through Cc = 8 pF and
       R = 130 kOhm (``analog/steer.spice``), so no DC reaches the integrator.
     - ``loop_pin`` at tt: dv_mv = -0.36 mV (row ``pin_deviation``,
       at most 15 mV), 0.18 (ss_cold), -0.38 (ff_hot), and -3.16 to 2.61 on
       10 mismatch samples at tt, all met. The model run at 10, 20 and 40 pF is not built.
   * - R1
     - blocker
     - One reference pair and one feedback pair each carry 0.4 V
       differential in phase 1, and the loop gain collapses at ss_cold.
     - One pair per plate in ``cbuf_gm``: pair A compares the bottom plate
       with ``sel``, pair B the top plate with ``vreflo``.
     - ``buffer_ac`` phase-1 DC loop gain a0_db: 77.0 (tt), 77.4 (ss_cold),
       73.6 (ff_hot), at least 60, met. ``buffer_op`` step error err_uv:
       43.6 (tt), 44.7 (ss_cold), 88.9 (ff_hot), met, but 106 uV worst on 10
       mismatch samples at tt against 100 uV, missed and listed in
       ``signoff/pending``.
   * - R2
     - blocker
     - A latch that keeps the old decision drives S_pin for 4 to 10 ns on
       every change from 1 to 0, about 0.1 to 0.5 pC each.
     - The loop switches take ``take``, the return-to-zero output of the
       latch, gated with ``ph``; ``dec`` feeds the counter only.
     - ``rz_charge`` (``cmp``, ``cbuf``, ``steer``; decisions 1,0,0,1,0) at
       tt: the largest charge leaving the pin in a period decided 0 is
       0.0008 fC, against 1607 fC in a period decided 1 (row
       ``rz_charge``, at most 2 fC, met); 0.0039 fC at ss_cold and 0.0015 fC
       at ff_hot.
   * - R3
     - major
     - The top plate returned Qref into the integrator's reference, so its
       source impedance moved the pin set point.
     - The set point is ``vreflo``, which carries gate current only; the top
       plate returns to ``vdump``, whose level sets nothing.
     - ``loop_pin`` at tt with 100 Ohm behind ``vdump``: dv_mv = -0.36 mV;
       with 1 kOhm (``make review-r3``): dv_mv = -0.22 mV. They agree within
       0.14 mV (0.5 mV asked). The 0 Ohm case was not run.
   * - R4
     - major
     - The pin was held at the set point in power-down, so the sensor current
       flowed through the macro.
     - Every pin switch opens in power-down and the pin floats to the sensor
       supply. Precharge to ``vdump`` only during the wake hold.
     - ``powerdown`` at ff_hot, sum of the currents into ``vdd``, ``vdump``,
       ``vret`` and the pin: 0.626 uA (row ``powerdown_current``, at most
       1 uA, met), of which 3.5 nA into the pin.
   * - R5
     - major
     - ``vint`` reset to 0 V and released for 16 cycles overshoots the pin
       and pushes the first valid window past 20 us.
     - ``loop_rst`` holds ``vint`` and node n at ``vrefhi`` and clears the
       latches for 24 cycles, the loop runs free for 32, and the first window
       starts 14.5 us after ``en``.
     - ``wake`` at tt (290 and 362.5 kOhm, 64-cycle windows, pins starting at
       1.8 V): t_valid_us = 14.50 (row ``wake_to_valid``, at most 20, met);
       the first window differs by 1 count from the mean of the next three
       (2 asked). At ss_cold and ff_hot: 14.50 us, with 0.7 and 0.3 counts.
       The model sweep is not built.
   * - R6
     - major
     - The buffer lags the ramping pin while S_pin is closed, so Qref rises
       with the sensor current.
     - Phase-2 loop unity-gain frequency at 20 pF of 94.5 MHz (tt),
       123 MHz (ss_cold) and 63.4 MHz (ff_hot) in ``buffer_ac``, above the
       40 MHz asked.
     - ``qref_slope`` (``cbuf``; pin ramping as at 10 nA and at 5 uA):
       dq_fc = 3.27 (tt), 2.01 (ss_cold), 3.47 (ff_hot), at most 4, met.
       The model's Qref(I) is not built.
   * - R7
     - major
     - A model with a scalar Qref hides the loop-state, injection and sharing
       terms of the INL.
     - The model must carry Qref against the pin voltage at S_pin opening and
       after an incomplete restore, and average 16 windows for the trim.
     - Open. The model and ``model_inl`` are not built; the row ``inl`` and
       its planted fault are in ``signoff/pending``.
   * - R8
     - major
     - A switched sink with a separately matched source leaves its mismatch
       on the pin, 0.8 mV per 1%.
     - The return runs through Cc and R, which carry no DC, so there is no
       source to match.
     - ``steer_charge`` (decision density 0.78): average charge into
       ``vint`` per period 0.0060 fC at tt (row ``steer_return``, at most
       0.1 fC, met), 0.0116 (ss_cold), 0.0032 (ff_hot); charge per decision
       355 fC at tt. On 10 mismatch samples at tt (row
       ``steer_return_mismatch``): 0.0058 to 0.0062 fC, met.

Second review
-------------

Two further cases came from reading the plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run and result
   * - R9
     - major
     - The steering resistor fed the sink from ``vrefhi``, so ``vrefhi``
       carried beta times the sensor current. Through a 4 kOhm source it falls
       5 mV at full scale, Qref falls 1.25%, and the INL after trim is about
       0.3%, which a model with a fixed Qref never shows.
     - The resistor returns to its own pin, ``vret`` (0.75 V), so ``vrefhi``
       carries gate current only. The allowed source impedance of each
       reference pin is in the README.
     - ``loop_pin`` at tt: 1.3 uA average from ``vret``, and 11.8 nA into
       ``vrefhi`` (-11.8 nA into ``vreflo``), which is the buffer's input mux
       moving charge between the two and shifts Qref by 0.006% through
       1 kOhm each. Rows ``vrefhi_load`` and ``vreflo_load`` (within 40 nA):
       9.6 to 14.8 nA over the three corners, met.
   * - R10
     - major
     - The buffer-lag term of the INL budget holds at 20 pF. At 10 pF the pin
       ramps twice as fast and the term doubles to about 0.12%, for a total
       near 0.2% against 0.15%.
     - The model will take Qref at each pin slope from ``qref_slope`` and
       judge INL at 10, 20 and 40 pF, the worst of the three. If 10 pF
       misses, the phase-2 bandwidth is raised to about 80 MHz or the lag is
       cancelled.
     - Not built yet, listed in ``signoff/pending`` under ``inl``.
       ``buffer_ac`` already gives 94.5 MHz at tt and 20 pF.
