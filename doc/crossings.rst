Corner crossings
================

The sign-off corners pair their extremes one way only. ``ss_cold`` puts slow
transistors with high resistors and capacitors at 1.62 V and -40 C, and
``ff_hot`` puts fast transistors with low resistors and capacitors at 1.98 V
and 85 C. The specification's ranges (supply 1.62 to 1.98 V, temperature -40
to 85 C, process tt, ss or ff, resistors and capacitors both low or both high)
allow other pairings, and the block benches are run at these crossings outside
CI before the corners count as closed.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
     - Case
   * - ``ss_cold``
     - ss
     - 1.62
     - -40
     - high
     - slow and cold, the sign-off corner itself
   * - ``ff_hot_1v62``
     - ff
     - 1.62
     - 85
     - low
     - fast and hot at low supply
   * - ``ss_hot_rclow``
     - ss
     - 1.62
     - 85
     - low
     - slow transistors against low passives
   * - ``ff_cold_rchigh``
     - ff
     - 1.98
     - -40
     - high
     - fast transistors against high passives
   * - ``ff_hot_rchigh``
     - ff
     - 1.98
     - 85
     - high
     - fast and hot transistors against high passives

``sweeps/crossings.toml`` includes ``signoff/insigma.toml``, so the cells,
``[spice]`` settings, benches and rows are those of sign-off, and it adds the
four new corners. It sits outside ``signoff/``, so CI never runs it.
``ss_cold`` comes from the limits file unchanged.

Running the crossings
---------------------

Run every block bench at every crossing with::

   make crossings

The target first builds ``all``, because sign-off simulates the drawn
reference core. It then calls ``sweeps/crossings.py``, which runs
``signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0`` for
the benches ``v2i_ac``, ``v2i_start``, ``buffer_ac``, ``buffer_op``,
``qref_slope``, ``integ_gm``, ``cmp_delay``, ``steer_charge`` and
``rz_charge``, one at a time. The 45 runs take about 9 min. The top-level
benches are left out because each takes minutes.

Each run leaves its output in ``build/crossings/BENCH.CORNER.log`` and a copy
of its deck, cells and ngspice log in ``build/crossings/runs/``, because
signoff empties its own run folder on every call. The script then checks that
every deck loads the corner's transistor and R and C parameters and sets its
supply and temperature, and it writes ``doc/crossings_table.rst``.

A missed row is recorded in the table and does not stop the target. The
target fails if a run ends with an error, prints no figure for one of its
rows, or ran at another corner than the one asked. Use the table only if the
target passed.

Note that the row ``v2i_startup`` carries its own temperatures (-40 and
85 C), so ``v2i_start`` runs at both at every crossing and the table gives the
worse of the two. Mismatch rows are not run (``--samples 0``).

Results
-------

.. include:: crossings_table.rst

Reading the figures
-------------------

``qref_slope`` misses at ``ff_hot_rchigh``, the only row missed. That crossing
combines the largest Cref (high capacitors) with the slowest charge buffer
(fast devices at 85 C), so the buffer lags the ramping pin most there. The
miss is listed in ``signoff/pending`` with its figure and is not mended yet.

``ff_cold_rchigh`` gives the charge buffer its lowest phase margin. High
resistors lower the zero of ``XRZ`` and ``XCC`` and fast transistors raise the
loop gain, so the crossover moves up. ``qref_slope`` is highest at the two
crossings with high capacitors, where ``Cref`` is largest.

``qref_slope`` takes the difference of two draws of about 1.8 pC and is held
to 4 fC, so its figure depends on the solver tolerances. At ``ff_cold_rchigh``
the default ``reltol`` of 1e-3 once gave 4.95 fC where 1e-5 gave 3.55 fC,
which is why the deck runs at ``reltol=1e-4``. On the drawn core the same
crossing gives 3.52, 3.43 and 3.39 fC at 1e-3, 1e-4 and 1e-5, so read a change
of less than about 0.1 fC between runs as solver noise.
