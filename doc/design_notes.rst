===================
lomvco design notes
===================

1. Design failures
==================

Each failure found while building the first circuit is listed with its cause
and the fix. Block figures quoted here come from hand runs of single leaves at
the four corners of the sign-off set, outside the repository; the figures of
the whole VCO come from the benches under ``benches/``.

1.1 Tail
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - reference got 245 uA of 300 uA at ss_cold
     - a 4 um enable switch dropped 0.19 V in the reference branch and pushed
       the bench's sink into triode
     - enable switch widened to 40 um; the bench's sink widened to 40 um
   * - start-up over 30 ns with L = 0.8 um
     - about 9 pF of gate line and a 5 ns diode time constant
     - unit devices of L = 0.3 um (gate line near 2 pF)
   * - a drain-to-gate resistor for slew was slower than a plain diode
     - it starved the sink of headroom
     - replaced by a detector kick: a small pull-down on the gate line that
       stops once a detector unit reaches its threshold, so it cannot overshoot
       and draws no DC from the mirror
   * - the first kick overshot by up to 130 % at ff_cold
     - kick device too strong against the detector
     - kick made weaker and stacked, detector one full unit
   * - the b2 segment lagged the gate line
     - the b2 gate switch was nearly off between 0.45 and 0.6 V at ss_cold
     - switch widened to 40 um, its PMOS well tied to the b2 gate line

1.2 Benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``wrdata all`` of a noise plot gave a header that did not match its
       columns
     - ngspice writes some noise sub-sources twice in the header only
     - tailnoise writes an ASCII raw file, read by ``lomvco_meas.rawfile``
   * - figures echoed after an AC run were empty
     - vectors made in the operating-point plot are not visible from the AC
       plot
     - gneg prints the tail current and ct right after the operating point
   * - the step-time parser raised a plain ValueError on a garbled line
     - float conversion outside the error check, found by its own test
     - conversion errors are raised as MeasurementError
