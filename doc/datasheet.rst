Insigma datasheet
=================

Insigma is a hard macro on SKY130 that converts the current drawn through an
off-chip resistive sensor into a count. The sensor is returned to a 1.8 V
supply and its other end is the pin, whose capacitance (10 to 40 pF) is the
first integrator of a charge-balancing second-order delta-sigma loop. Each
clock period the macro either draws a reference charge Qref = 4 pF x 0.4 V =
1.6 pC from the pin or not, and the number of draws N in a window of Tmeas
gives the current as I = N·Qref/Tmeas. Full scale is 5 uA at a 4 MHz clock,
which is 3125 counts in a 1 ms window. A current-steering inner loop keeps the
loop stable over the whole pin capacitance range and leaves the pin average on
its set point, 0.35 V. The macro runs from 1.62 to 1.98 V and -40 to 85 C, and
powers down between readings.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - Pin
     - Direction
     - Function
   * - ``pin``
     - analog
     - sensor connection, 10 to 40 pF to ground off chip
   * - ``vrefhi``
     - analog in
     - 0.75 V, upper reference and comparator threshold
   * - ``vreflo``
     - analog in
     - 0.35 V, lower reference, pin set point and bias reference
   * - ``vdump``
     - analog in
     - 0.35 V, takes the top plate's charge on every restore and the pin
       precharge at wake, decoupled by 2 pF on chip
   * - ``vret``
     - analog in
     - 0.75 V, return level of the steering resistor
   * - ``vdd``, ``vss``
     - supply
     - analog supply, 1.62 to 1.98 V
   * - ``vdig``
     - supply
     - standard-cell supply of the controller
   * - ``clk``
     - in
     - conversion clock, 4 MHz
   * - ``rst_n``
     - in
     - asynchronous reset of the controller, active low
   * - ``en``
     - in
     - enable, asynchronous, low for power-down
   * - ``window[15:0]``
     - in
     - window length in clock cycles, 0 holds the counter
   * - ``count[15:0]``
     - out
     - decisions in the last complete window
   * - ``done``
     - out
     - one-cycle pulse when ``count`` is updated
   * - ``ready``
     - out
     - ``count`` holds a valid window

Driving the macro
-----------------

The references come from the system and must be fed through at most the
source impedances below. ``vrefhi`` and ``vreflo`` set Qref, so any error
between them is a gain error that the two-point trim removes. Their noise and
drift over a reading are not removed.

.. list-table::
   :header-rows: 1
   :widths: 12 40 20

   * - Pin
     - Current it carries
     - Source impedance
   * - ``vrefhi``
     - gate current, the wake-hold charge of ``vint`` and the buffer's input
       mux charge (about 12 nA average at 5 uA)
     - 1 kOhm at most
   * - ``vreflo``
     - gate current and the mux charge in return (about -12 nA average)
     - 1 kOhm at most
   * - ``vdump``
     - up to 6.4 uA average at full scale, in pulses each period
     - 1 kOhm at most
   * - ``vret``
     - about 1.3 uA average at 5 uA through the steering resistor
     - 100 Ohm in the benches, its level sets no figure

The clock should have edges of about 1 ns. The benches drive it through 100
Ohm. ``en`` and ``rst_n`` are asynchronous. ``en`` is synchronised inside the
controller, and ``rst_n`` clears every register at once.

``window`` is compared with the cycle counter on every clock edge, so change
it only while ``en`` is low. A new length takes effect in the window that is
running, and one below the cycles already counted makes that window run on
until the counter wraps at 65536. A window of 0 holds the counter: ``count``
keeps its value and no ``done`` follows. A count above 65535 saturates.

Operation
---------

When ``en`` rises, the controller synchronises it in two clock cycles, turns
the bias on and holds the loop in reset for 24 cycles (``loop_rst``). During
that hold the pin is precharged to ``vdump``, ``vint`` is held at ``vrefhi``,
the steering node at ``vret``, and the comparator latches are cleared. The
loop then runs for 32 cycles before the first window starts, 14.5 us after the
first clock edge that sees ``en`` high. Windows of ``window`` cycles follow
back to back. At the end of each, ``count`` takes the number of decisions and
``done`` is high for one cycle. ``ready`` rises with the first ``done`` and
stays high while windows follow.

When ``en`` falls, the window in progress is abandoned without a ``done``, the
phase clock stops, every pin switch opens and the bias turns off two cycles
later. The pin then floats up to the sensor supply, so no sensor current flows
through the macro. On the next wake ``count`` reads 0 and ``ready`` is low
until the first window completes.

The current follows from a two-point trim. Read N at two known currents (for
example 10 nA and 5 uA, averaging several windows at each), and take
I = I_low + (N - N_low)·(I_high - I_low)/(N_high - N_low). The trim removes
Qref's corner spread (1432 to 1818 fC over the corners) and the offsets.
