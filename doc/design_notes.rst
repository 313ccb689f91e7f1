===================
lomvco design notes
===================

1. Design failures
==================

Each failure found while building the first circuit is listed with its cause
and the fix. Block figures quoted here come from hand runs of single leaves at
the four corners of the sign-off set, outside the repository. Figures of the
whole VCO before a fix come from hand runs of the benches under ``benches/``
on that earlier circuit; figures after a fix, and those of section 2, come
from the ``.ci/run`` run in a fresh clone on 2026-12-23 that the README
quotes.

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

1.2 Buffer
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the buffer drew 34 uA with en low
     - its gate bias was an rppd divider from vdd, which en does not reach
     - vb is set by 30 uA mirrored from ibuf through 10 kohm, so it rises to
       vdd and draws nothing once ibuf stops

1.3 Bank and fine capacitors
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the kit's MOS model gave the fine capacitors a Q of 200 to 800, even
       at L = 1 um
     - in its default mode the model has no channel resistance; a copy of the
       model with the non-quasi-static channel turned on gave a Q of 3 to 12 at
       L = 1 um
     - fine capacitors at L = 0.3 um, a Q of 23 or more by that check. The
       check was a hand run outside the repository; the benches use the kit's
       model as it is, so the fine loss in gneg is optimistic
   * - bank plate nets named b1 and b2 shorted to the b1 and b2 ports
     - xschem joins equal labels
     - plates renamed plate_pN and plate_nN
   * - other varactor devices did not fit
     - the hv NMOS has a Q near 10, a PMOS in accumulation has its well loss
       unmodelled, and the kit's svaricap reaches its low state only with the
       well above vss
     - inversion-mode lv NMOS with VGS = vtune

1.4 Whole VCO
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 9.3 mW at tt and 1.24 V of tank swing at code 0, tt
     - the tail was sized for 3.4 mA at 0.3 V across it at ss_cold, which gave
       5.3 mA with b2 high at tt
     - main segment 36 units and b2 segment 12 units: 8.48 mW at tt, swing
       0.83 to 1.11 V over every corner
   * - band_low only 62 MHz under 4.8 GHz at ff_cold, while band_high had
       800 MHz of margin
     - the fine capacitors' low end is far above budget (below), so the fixed
       part was placed by the bank and pair alone
     - 45 fF of padding in the bank, two cmim flipped so that each tank node
       sees one bottom plate: 4.56 to 6.02 GHz at ff_cold
   * - the startup bench first ran at code 3, taken as the slowest start
     - gneg at ss_hot gave code 3 a ratio of 2.84 against 2.68 at code 7, and
       code 7 also waits for the b2 segment of the tail
     - startup runs code 7 at vtune 1.0 V: 8.8 ns at ss_hot against 7.8 ns at
       code 3
   * - gm_margin 2.59 at ss_hot
     - gm per device is near its weak-inversion limit at 125 C, so width gains
       less than current
     - pair widened to 140 um per side: 2.68 at ss_hot

1.5 Benches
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

2. Budgets not met
==================

The budgets of the plan were the starting point. Where a block misses one,
the reason is given below with the figure that was reached. No row of the
specification depends on these budgets alone.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Budget
     - Plan
     - Reached
     - Reason
   * - fine capacitors lowest
     - 60 fF
     - 163 to 168 fF large-signal at 0.2 V
     - the gate swings about 0.65 V, which pulls the low end of the C-V curve
       up; a sizing near 60 fF gives only 40 to 55 fF of range. The bands are
       centred by the bank padding instead, and the range holds 106 fF or
       more at every corner
   * - fine capacitor loss
     - 0.15 mS
     - 0.13 to 0.22 mS by the channel-resistance check
     - short channel taken for Q; the kit model alone reports 0.04 mS
   * - tail current
     - 3.4 and 4.6 mA at the worst source-drain voltage
     - 4.24 mA at ss_cold and 4.51 mA at ss_hot with b2 high (gneg)
     - sized for power and swing at tt; gm_margin still holds at both ss
       corners
   * - negative conductance at ss_hot, code 7
     - 11 mS
     - 10.3 mS against 3.84 mS of tank loss (gneg)
     - the tank loss is lower than its 4.3 mS budget, so the ratio is 2.68
   * - filter reduction
     - 9 dB
     - 8.1 dB at ff_cold (tailnoise)
     - the fine capacitors add common-mode capacitance at vtune 1.0 V, which
       lowers the tap's impedance; the row's 6 dB holds at every corner
   * - supply power
     - 8.2 mW
     - 8.49 mW at tt, code 7 (power)
     - the buffer's ibuf is 200 uA and the tail 4.6 mA at tt; inside 10 mW
   * - phase noise, estimate
     - -117 dBc/Hz
     - -105.9 dBc/Hz (phasenoise)
     - the estimate takes the noise factor (4.9) from the pair's small-signal
       noise at the balanced operating point, where its gm is highest, and
       the loaded Q is 8.9. It is an estimate in both cases

3. Bench methods
================

The band, function, power and imbalance benches start from the operating
point with the oscillator enabled and move a charge of 0.6 pC from n to p in
10 ps at t = 0, so that the tank starts near its final swing. The startup
bench moves 1.0 fC instead, which leaves just under 1 mV on the tank at each
corner (printed as ic_plus_mv and ic_minus_mv), and raises en 20 ps later.
Starting below 1 mV makes the start-up time err long. The charge is injected
by a bench current source at the tank nodes, reached through their flattened
names (xdut.p, xdut.n), so the IP keeps its ports. The gneg and phasenoise
benches probe the same nodes with an AC current.

The tailnoise bench reads the noise of the tail's own devices at ct from the
device contributions of ``.noise``, selected by the instance path of the tail.
Once the core is extracted its device names change, and that selection must
follow them.
