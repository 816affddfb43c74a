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
reference core. It then runs::

   signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0

for each bench in ``CROSSING_BENCHES`` at each crossing in
``CROSSING_CORNERS``, one ngspice at a time. The benches are ``v2i_ac``,
``v2i_start``, ``buffer_ac``, ``buffer_op``, ``qref_slope``, ``integ_gm``,
``cmp_delay``, ``steer_charge`` and ``rz_charge``. The 45 runs took
10 min at 478c316, on a machine that was running other simulations. The top-level benches are left out because each takes minutes.

You can narrow the runs on the command line. Set ``CROSSING_TABLE`` as well,
so that a partial run does not replace the collected tables::

   make crossings CROSSING_BENCHES=cmp_delay CROSSING_CORNERS="ss_cold ff_hot_rchigh" \
       CROSSING_TABLE=build/crossings/table.rst

Records
-------

The record of each run is the table that signoff itself writes,
``spec/table.md`` in the run's folder. signoff empties its run folder on every
call, so each run is given a folder of its own with ``--out``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``build/crossings/BENCH.CORNER/spec/table.md``
     - signoff's table of the run, with each row's limit, worst figure, where
       it was found and its status
   * - ``build/crossings/BENCH.CORNER/spec/values.csv``
     - every figure behind the table
   * - ``build/crossings/BENCH.CORNER/spec/BENCH/``
     - the deck, cells and ngspice log of each simulation
   * - ``build/crossings/BENCH.CORNER.log``
     - what ``signoff sim`` printed
   * - ``doc/crossings_table.rst``
     - every ``table.md`` of the last full run, in bench and crossing order

Once every run has left its table, the target copies the tables unchanged into
``doc/crossings_table.rst`` under a line that names the command and the
commit. Commit that file only as a full ``make crossings`` wrote it.

signoff ends every status with "on the schematic", because every block but
``refcore`` is simulated from its schematic. The ``cells.spice`` of each run
holds ``refcore`` as Magic extracted it.

Missed rows and failed runs
---------------------------

``signoff sim`` exits with 0 when every row is met and with 1 when a row is
missed. The target goes on in both cases, because a missed row is a finding
and not a build failure. Enter every missed row in ``signoff/pending`` with
its figure until it is mended.

Note that ``signoff sim`` also exits with 1 when a simulation gives no figure
(an ngspice error, for example). Its row then reads "not measured" in the
table, and the reason is in the run's log. Read the status column of every
table before you use the figures.

The target stops with an error when signoff cannot run at all or leaves no
``table.md``. An unknown bench or crossing and a configuration that cannot be
read give exit status 2.

Results
-------

The full ``make crossings`` at commit 478c316 on 2026-12-23 met all 50 rows
of the 45 runs (``doc/crossings_table.rst``). The figures that moved with the
ramp feed-forward of the charge buffer are below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``qref_slope``, fC (4 max)
     - ``buffer_restore``, uV (100 max)
     - ``buffer_phase_margin``, deg (55 min)
   * - ``ss_cold``
     - 0.625
     - 8.24
     - 73.0
   * - ``ff_hot_1v62``
     - 0.880
     - 31.0
     - 71.3
   * - ``ss_hot_rclow``
     - 0.813
     - 9.88
     - 68.9
   * - ``ff_cold_rchigh``
     - 0.777
     - 19.0
     - 72.9
   * - ``ff_hot_rchigh``
     - 1.096
     - 15.4
     - 78.1

Before the feed-forward (``make crossings`` at 88e97f8), ``qref_slope`` at
``ff_hot_rchigh`` was 5.27 fC and missed its 4 fC.

Reading the figures
-------------------

The row ``v2i_startup`` carries its own temperatures (-40 and 85 C), so
``v2i_start`` runs at both at every crossing. Its table gives the worst of the
two and where it was found. Mismatch rows are not run (``--samples 0``).

``qref_slope`` takes the difference of two draws of about 1.8 pC and is held
to 4 fC, so its figure depends on the solver tolerances, which is why the
deck runs at ``reltol=1e-4`` (see ``doc/failures.rst``). On the drawn core
before the feed-forward, the crossing ``ff_cold_rchigh`` gave 3.52, 3.43 and
3.39 fC at ``reltol`` of 1e-3, 1e-4 and 1e-5. Read a change of less than about 0.1 fC between runs as
solver noise.
