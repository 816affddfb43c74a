Design failures
===============

Each entry names what failed, its cause and the fix, with the run that showed it.
Runs are ``signoff sim signoff/insigma.toml BENCH --corner CORNER --samples 0``
unless stated.

Digital bridge passed an unknown level as double edges
------------------------------------------------------
Seen: with ``in_low`` below ``in_high`` in the ``adc_bridge`` into d_cosim, a
slow edge reached Icarus as 0, then X, then 1.
Cause: Verilog counts both 0 to X and X to 1 as rising edges, so one slow
analog edge clocked the controller twice.
Fix: ``benches/chip.spice`` uses one threshold, ``in_low = in_high = vdd/2``.

Icarus ran only once in one ngspice process
-------------------------------------------
Seen: ``loop_count`` with two ``d_cosim`` instances of the controller stopped
with "This VVP simulation has already run".
Cause: the Icarus library behind ``ivlng`` holds one simulation per process.
Fix: ``benches/insigma_ctrl_pair.sv`` puts two controllers in one Verilog
module, built as ``build/rtl/insigma_ctrl_pair.vvp``, and ``loop_count`` runs
both conversions (4.0 and 2.0 uA) side by side in one deck.

V2I Miller capacitor sized in the wrong unit
--------------------------------------------
Seen: a compensation capacitor drawn 2.2 um x 2.2 um instead of 22 um x 22 um
gives 12.6 deg of phase margin at tt in ``v2i_ac`` (94.5 deg as designed).
Cause: a decimal slip in the MIM size.
Fix: the size is 22 um x 22 um; the slip is kept as the planted fault
``tests/faults/v2i_cc_decimal.patch``, which ``v2i_phase_margin`` catches.

Latch decision lost by the solver at the default tolerance
-----------------------------------------------------------
Seen: ``rz_charge`` at tt decided 1 in its third period with ``vint`` 5 mV
below ``vrefhi`` and the preamp outputs 175 mV apart in the right direction.
Cause: at the default ``reltol`` of 1e-3 the solver took a time step longer
than the latch's regeneration (tens of picoseconds) and settled the
bistable pair on the wrong side; no circuit effect.
Fix: the block decks that judge single decisions (``cmp_delay``,
``rz_charge``) run at ``reltol = 1e-4``. The top-level decks stay at the
default for run time; a decision settled the wrong way there still draws and
counts alike, because ``take`` and ``dec`` come from the same latch. Not yet
measured: how often this happens in the top-level runs.

Charge buffer step error over the limit on one mismatch sample
---------------------------------------------------------------
Seen: ``buffer_op`` on 10 mismatch samples at tt gave a worst step error of
106 uV against the 100 uV row ``buffer_restore_mismatch`` (43.6 uV without
mismatch).
Cause: not yet confirmed. Without mismatch the finite phase-1 loop gain
(77 dB at tt) accounts for the 44 uV. Sample 1 has a static offset of 18 mV,
and pair A's input moves 0.4 V in common mode between phases, so a small change
of that offset with common mode is the likely cause.
Fix: none yet; the row stands in ``signoff/pending`` with its figure.

Integrator Gm not linear over +-0.3 V
-------------------------------------
Seen: ``integ_gm`` prints a Gm change of 9.8% (tt), 11.7% (ss_cold) and
14.3% (ff_hot) across +-0.3 V at the input.
Cause: the PMOS pair leaves weak inversion over the pin's swing at 10 pF.
Fix: none yet; no locked row judges it. The loop model must carry Gm(v) when
it is built.

Charge buffer leaks in power-down
---------------------------------
Seen: about 0.33 uA into ``vdd`` from ``cbuf`` alone at ff_hot, in a block
deck with its bias currents off that is not kept in the project.
Cause: the buffer has no enable of its own; with its bias mirrors off, the
output stage gates float and their subthreshold current remains.
Fix: none yet; the whole macro meets ``powerdown_current`` (0.63 uA at
ff_hot), but the buffer takes half of it.

CI stopped before building
--------------------------
Seen: ``.ci/run`` failed after 0 s with "ngspice's ivlng.so is not
installed" on a machine that has it.
Cause: the check listed two candidate folders with ``ls`` into ``grep``; one
folder does not exist, so ``ls`` failed, and ``pipefail`` failed the pipe even
though the library was found.
Fix: each folder is tested with ``[ -e ]``, including the one beside the
``ngspice`` on the path.
