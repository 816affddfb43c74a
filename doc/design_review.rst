Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete
cases through it and reported only faults that they could show. The table
keeps each failing case, its severity, the fix now in the circuit or the reason
for none, and the run that covers it, with what that run printed.

Unless a row says otherwise, a figure comes from the whole
``signoff run signoff/insigma.toml`` that ``.ci/run`` made on a clean clone of
commit 6d6bfe2 on 2026-12-23 (a6443bf, 9e6bc2f, 446357a, eb7a156, 3f72448 and 1ee528d
gave the same transistor figures). There the reference core (``refcore``) is
simulated from its Magic extraction and every other block from its schematic
(kit models, junction areas and estimated wire loads). Model figures come from
the real-number model with parameters extracted in the same run.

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
     - ``loop_pin`` at tt: dv_mv = -0.22 mV (row ``pin_deviation``,
       at most 15 mV), 0.36 (ss_cold), -0.23 (ff_hot), and -3.37 to 3.48 on
       10 mismatch samples at tt, all met. ``model_review`` (``make review-r0``,
       ``signoff sim`` on the working tree after 9e6bc2f): pin average at
       5 uA less its set point -0.92, -0.41 and -0.16 mV at 10, 20 and
       40 pF at tt, at most 1.42 mV over the three corners, with swings of
       306, 154 and 74 mV peak to peak at tt (403 mV at 10 pF at ss_cold).
   * - R1
     - blocker
     - One reference pair and one feedback pair each carry 0.4 V
       differential in phase 1, and the loop gain collapses at ss_cold.
     - One pair per plate in ``cbuf_gm``: pair A compares the bottom plate
       with ``sel``, pair B the top plate with ``vreflo``.
     - ``buffer_ac`` phase-1 DC loop gain a0_db: 86.2 (tt), 87.1 (ss_cold),
       83.7 (ff_hot), at least 60, met. ``buffer_op`` step error err_uv:
       12.9 (tt), 0.5 (ss_cold), 85.1 (ff_hot), and 9.2 to 93.0 on 10 mismatch
       samples at tt, at most 100, met. The first cut missed the mismatch row
       (106 uV); ``doc/failures.rst`` has the cause and the fix.
   * - R2
     - blocker
     - A latch that keeps the old decision drives S_pin for 4 to 10 ns on
       every change from 1 to 0, about 0.1 to 0.5 pC each.
     - The loop switches take ``take``, the return-to-zero output of the
       latch, gated with ``ph``; ``dec`` feeds the counter only.
     - ``rz_charge`` (``cmp``, ``cbuf``, ``steer``; decisions 1,0,0,1,0) at
       tt: the largest charge leaving the pin in a period decided 0 is
       0.0049 fC (row ``rz_charge``, at most 2 fC, met); 0.0020 fC at
       ss_cold and 0.0073 fC at ff_hot. With the buffer and the steering cell
       wired to ``dec`` instead (a copy of ``analog/afe.spice``),
       ``model_agree`` at tt counted 157 against 158, because the comparator
       now resolves in 0.6 ns at 10 mV rather than the 4 to 10 ns assumed.
   * - R3
     - major
     - The top plate returned Qref into the integrator's reference, so its
       source impedance moved the pin set point.
     - The set point is ``vreflo``, which carries gate current only, and the
       top plate returns to ``vdump``, decoupled on chip (R14).
     - ``loop_pin`` at tt with 100 Ohm behind ``vdump``: dv_mv = -0.22 mV;
       with 1 kOhm (``make review-r3`` on the same sources, outside CI):
       dv_mv = -0.13 mV. They agree within 0.09 mV (0.5 mV asked).
       The 0 Ohm case was not run.
   * - R4
     - major
     - The pin was held at the set point in power-down, so the sensor current
       flowed through the macro.
     - Every pin switch opens in power-down and the pin floats to the sensor
       supply. Precharge to ``vdump`` only during the wake hold.
     - ``powerdown`` at ff_hot, sum of the currents into ``vdd``, ``vdump``,
       ``vret`` and the pin: 0.344 uA (row ``powerdown_current``, at most
       1 uA, met), of which 4.5 nA into the pin.
   * - R5
     - major
     - ``vint`` reset to 0 V and released for 16 cycles overshoots the pin
       and pushes the first valid window past 20 us.
     - ``loop_rst`` holds ``vint`` and node n at ``vrefhi`` and clears the
       latches for 24 cycles, the loop runs free for 32, and the first window
       starts 14.5 us after ``en``.
     - ``wake`` at tt (290 and 362.5 kOhm, 64-cycle windows, pins starting at
       1.8 V): t_valid_us = 14.50 (row ``wake_to_valid``, at most 20, met);
       the first window differs by 0.7 counts from the mean of the next three
       (2 asked). At ss_cold and ff_hot: 14.50 us, with 1.0 and 0.3 counts.
       ``model_review`` (``make review-r5``, same runs as R0) over 10, 20
       and 40 pF and 0.5, 1, 2, 4 and 5 uA: the first 64-cycle window
       differs from the mean of the next three by at most 1.0 count at tt
       and ff_hot and 1.33 at ss_cold (2 asked).
   * - R6
     - major
     - The buffer lags the ramping pin while S_pin is closed, so Qref rises
       with the sensor current.
     - Phase-2 loop unity-gain frequency at 20 pF of 74 MHz (tt),
       87 MHz (ss_cold) and 62 MHz (ff_hot) in ``buffer_ac``, above the
       40 MHz asked.
     - ``qref_slope`` (``cbuf``; pin ramping as at 10 nA and at 5 uA):
       dq_fc = 3.23 (tt), 3.57 (ss_cold), 3.00 (ff_hot), at most 4, met.
       Missed at the crossing ff, 1.98 V, 85 C with high R and C (5.27 fC,
       ``doc/crossings.rst``), listed in ``signoff/pending``.
       The model takes Qref against the pin slope from
       ``model/decks/qref.sp``, up to 5 uA into 10 pF (R7, R10).
   * - R7
     - major
     - A model with a scalar Qref hides the loop-state, injection and sharing
       terms of the INL.
     - The model (``model/insigma_model.sv``) takes Qref as a function of the
       pin slope and the pin voltage at S_pin opening, of the ``vdump`` level
       and source impedance, and of a draw in the period before, all from
       ``model/decks/qref.sp`` at the corner. The trim averages 16 windows.
     - ``model_inl`` at tt (``signoff sim``, working tree of 2026-12-22):
       qref_pin_fc_per_mv = 0.048, INL 0.154 / 0.102 / 0.066 %FS at 10, 20
       and 40 pF. With 300 fF added from the top plate to ground (a copy of
       ``analog/cbuf.spice``) the same run gave 0.350 fC/mV and 0.403 /
       0.227 / 0.118 %FS, so the model carries the sharing term. The
       planted fault is not a ``[[fault]]`` entry, because the ``inl`` row
       already misses without it (R10).
   * - R8
     - major
     - A switched sink with a separately matched source leaves its mismatch
       on the pin, 0.8 mV per 1%.
     - The return runs through Cc and R, which carry no DC, so there is no
       source to match.
     - ``steer_charge`` (decision density 0.78): average charge into
       ``vint`` per period 0.0060 fC at tt (row ``steer_return``, at most
       0.1 fC, met), 0.0117 (ss_cold), 0.0032 (ff_hot). On 10 mismatch
       samples at tt (row ``steer_return_mismatch``): 0.0057 to 0.0062 fC,
       met.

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
     - ``loop_pin`` at tt: 1.3 uA average from ``vret``, and 10.6 nA into
       ``vrefhi`` (-10.5 nA into ``vreflo``), which is the buffer's input mux
       moving charge between the two and shifts Qref by 0.006% through
       1 kOhm each. Rows ``vrefhi_load`` and ``vreflo_load`` (within 40 nA):
       9.1 to 12.8 nA over the three corners, met.
   * - R10
     - major
     - The buffer-lag term of the INL budget holds at 20 pF. At 10 pF the pin
       ramps twice as fast and the term doubles to about 0.12%, for a total
       near 0.2% against 0.15%.
     - The model takes Qref at pin slopes of 0, 5 uA into 20 pF and 5 uA into
       10 pF and judges INL at 10, 20 and 40 pF, the worst of the three.
       Three attempts to cut the lag are recorded, none kept: tails of pairs
       A and B at 1.5 times (charge difference at the 10 pF slope 6.54 to
       5.19 fC, ``buffer_restore`` 121.9 uV at ff_hot), at 1.25 times
       (104.3 uV at ff_hot, 100.4 uV on mismatch sample 6), and XCC of
       11.5 um for 0.27 pF (5.56 fC, phase margin 60.6 deg at ff_hot, model
       INL at tt 0.152 %FS). A smaller XCC took the phase margin below 55
       deg, and a longer XRZ made it worse. These runs are the slope points
       of ``model/decks/qref.sp`` at tt and the ``buffer_ac`` deck at the
       three corners, run on copies of the corner netlists with the sizes
       edited, and ``buffer_op`` through ``signoff sim`` with
       ``analog/cbuf_gm.spice`` edited. Cancelling the lag with a
       feed-forward capacitor from the top plate into the first stage's
       mirror was worked through on paper only: it loads the mirror node
       with a pole near 20 MHz and adds positive feedback in phase 1.
     - ``model_inl``: 0.154 (tt), 0.146 (ss_cold), 0.159 (ff_hot) %FS, all
       at 10 pF (0.102, 0.097, 0.097 at 20 pF; 0.066, 0.072, 0.067 at 40 pF).
       The row ``inl`` (at most 0.15) stands in ``signoff/pending`` with its
       best figure, out of reach after these attempts. ``model_agree`` at
       4.0 uA: dn = 0, 0 and -1 count (row ``model_agreement``, within 2,
       met).

Review of the first cut
-----------------------

The first transistor cut was read as netlists, benches and sign-off results,
and the loop was run again on cases outside the project's benches. Four faults
came of it. Figures come from the ``.ci/run`` named above unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run and result
   * - R11
     - major
     - In power-down the charge buffer's output-stage gates floated, and about
       0.33 uA leaked into ``vdd`` at ff_hot with no defined state behind it.
     - Every block takes ``bias_en`` and pulls each gate that its bias sets
       to the off rail (``analog/*.spice``, devices ``XMOFF*``).
     - ``powerdown`` at ff_hot prints each supply and each block: 338 nA into ``vdd``, 4.5 nA into the pin and 0.344 uA in all (row
       ``powerdown_current``, at most 1 uA, met, under the 0.5 uA aimed at).
       ``refcore`` takes 306 nA of it as the off current of its output stage,
       ``v2i`` 19 nA, ``cmp`` 7 nA, the others under 1 nA.
   * - R12
     - major
     - At the default ``reltol`` the solver can settle a latch on the wrong
       side, and the top-level decks run there.
     - Measured first: 12 of 248 decisions at tt disagreed with
       ``vint - vrefhi`` by more than 1 mV, and 11 at ``reltol = 1e-4``, all
       following their preamp output. The cause was the preamp's time
       constant, not the solver. Its load resistors are 150 kOhm instead of
       1.2 MOhm, and the top-level decks keep the default ``reltol``.
     - ``loop_pin`` prints ``decision_errors`` (row ``decision_errors``, at
       most 0): 0 of 254 at tt, 0 of 249 at ss_cold, 0 of 254 at ff_hot, met. The
       top-level decks then ran in 3 to 15 minutes each (see the README).
   * - R13
     - major
     - The buffer's phase margin was 58.7 deg at ff_hot on the schematic,
       and extraction adds top-plate, bottom-plate and ``o1`` capacitance.
     - The drawn core is compensated on its extraction (XRZ 7 um, XCC
       13 x 13 um), with the longer driver of the mismatch fix and
       regular-Vt mirror loads in ``cbuf_gm``.
     - ``core_ac`` on the extracted core (row ``core_phase_margin``, at least
       55 deg, 60 deg designed): 75.0 deg at tt, 73.2 at ss_cold, 71.3 at ff_hot, met, and the same on
       ``buffer_ac``, which also simulates the extracted core. The
       phase-2 unity-gain frequency at 20 pF is 74, 87 and 62 MHz.
   * - R14
     - major
     - A 128-cycle window counted 78 to 79 against 80 with ``vdump`` fed
       through 10 kOhm.
     - Two mechanisms were found in block runs. S_set's turn-off charge and
       the restore current closed through the source impedance of ``vdump``
       (``qref_slope``, one draw at tt: +2.5 fC at 100 Ohm, +7.9 fC at
       1 kOhm, +10.2 fC at 10 kOhm against a stiff source), and that
       impedance put a pole into the restore loop (phase-1 margin 27 deg at
       10 kOhm), so a draw after a draw took up to 55 fC more. 2 pF of MIM on
       ``vdump`` in the drawn core closes both on chip. The level of
       ``vdump`` still moves Qref, because pairs A and B sit at different
       common modes, so the README bounds its source impedance to 1 kOhm.
     - ``qref_slope`` prints ``dq_rdump_fc`` (1 kOhm less 100 Ohm) and
       ``dq_dvdump_fc_per_mv``: ``dq_rdump_fc`` -0.13, -0.16 and 0.07 fC at tt, ss_cold and ff_hot
       (5.4, 2.8 and 8.1 fC before the 2 pF), ``dq_dvdump_fc_per_mv`` 0.016,
       0.080 and 0.064 fC/mV, which keeps the term below 0.01% of full scale
       up to 1.8 kOhm. A top-level deck at tt and 5 uA, not kept in the
       project, counted 199 through 100 Ohm, 194 through 10 kOhm before the
       2 pF and 199 after.
