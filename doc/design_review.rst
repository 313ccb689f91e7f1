=============================
lomvco design review findings
=============================

1. Review of the plan
=====================

The plan was reviewed before design work by readers who had no part in it,
working concrete cases by hand. Each finding is listed below with the case
that breaks the plan, its severity, the fix taken and the test or run that
covers it. Bench and row names are those of ``signoff/lomvco.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - ss_hot, code 7, vtune 1.0 V, cmim +10 %: about 4.3 mS of tank loss at
       4.33 GHz needs (gm - gds)/2 of 11 mS; 20 mS per device gave a ratio of
       2.0 to 2.35
     - serious
     - loss budgeted at that case; pair widened to 120 um per side
     - bench gneg at code 7 and vtune 1.0 V, row gm_margin at ss_cold and
       ss_hot
   * - R2
     - a 1:20 mirror of 200 uA gives 4.0 mA, and at ss_cold the 0.3 V across the
       output against 0.8 V on the reference diode costs another 5 to 10 %
     - serious
     - ratio set by repeated unit devices for the current at the worst
       source-drain voltage
     - gneg prints itail_ma at every corner; power prints idd_ma; band at
       ss_cold
   * - R3
     - one tail current cannot hold 0.4 to 1.3 V from ff_cold code 0 (Rp near
       500 ohm) to ss_hot code 7 (Rp near 200 ohm)
     - serious
     - b2 switches a second tail segment at its gate: 3.4 mA for codes 0 to 3,
       4.6 mA for codes 4 to 7
     - band prints amp_in_v for every code at both tune ends, row amplitude at
       every corner
   * - R4
     - a 2 pF filter against 5 to 18 ohm at ct from 9.6 to 11.2 GHz gives 4 to
       5 dB, under the 6 dB row
     - serious
     - 8 pF filter; bank and padding capacitors connect p to n only
     - tailnoise at codes 0 and 7 and both tune ends, worst from 9.6 to
       11.2 GHz, row tail_filter at every corner
   * - R5
     - off bank plates follow about 0.8 of the swing: biased at vdd they peak
       near 1.8 V at ff_cold, biased at vss they forward-bias the junctions
     - serious
     - off plates biased from ct through high-value rppd, on plates pulled to
       vss
     - band prints stress_v, the peak drain-source and gate-drain of the pair,
       tail, bank switches and pull-downs and the gate of the fine capacitors;
       own row device_stress at 1.5 V, every corner
   * - R6
     - the tail's several pF of gate slew in 15 to 30 ns while the tank's 1 mV
       start decays in 0.6 ns, so growth would start from round-off
     - serious
     - faster gate drive in the tail and a start-up budget of 30 ns with the
       slew
     - startup from +1 mV and from -1 mV, row startup (t90_ns); own row
       start_phase holds the output phase to the start
   * - R7
     - 16 transients per corner with start-up and settling came to 150 to 300
       CPU-minutes, over CI's time on 2 cores
     - serious
     - frequency runs start near their final amplitude and read 10 ns at a
       2 ps maximum step; a step budget for each bench
     - each transient bench prints step_us and steps; the CI time is printed
       by ``.ci/run`` and recorded in the README
   * - R8
     - switches wide enough for a Q of 40 at ss_hot add 150 to 200 fF when
       off, against 80 fF planned
     - minor
     - 180 fF of bank off-capacitance budgeted, taken from the padding
     - band_high at ss_cold and ss_hot; gneg counts the bank loss
   * - R9
     - at ff_cold with rppd 10 % low the buffer's 0.3 V at 5.9 GHz becomes
       0.27 V
     - minor
     - 0.4 V budgeted at ff_cold, code 0, with 1.6 mA
     - row function at every corner; band prints out0_pk_v at code 0
   * - R10
     - the inductor's series resistance lowers 5.95 GHz to 5.91 GHz and the ss
       shifts leave about 30 MHz above 5.6 GHz
     - minor
     - 0.58 pF or less at code 0
     - band_high at ss_cold and ss_hot
   * - R11
     - Leeson with 2FkT/Ps, Rp of 400 ohm and 0.9 V gives -117.5 dBc/Hz, not
       -125
     - minor
     - budget of -117 dBc/Hz, estimate
     - phasenoise, stretch row phase_noise
   * - R12
     - stepping the code from 3 to 4 while running switches four units whose
       plates must discharge, adding up to 3.9 mS for a moment
     - minor
     - recorded, not a row
     - not built yet: a make target with code steps 3 to 4 and 4 to 3 at
       ss_hot, outside CI (listed in ``signoff/pending``)
   * - R13
     - the outputs are hard-switched, so the rppd load mismatch (1.5 % sheet
       sigma) sets the imbalance
     - minor
     - loads of 70 um2 each for a sigma of 0.5 % or less
     - row imbalance, 30 samples with the MOS, resistor and capacitor mismatch
       models

2. Second review of the plan
============================

A second reading of the plan and the specification found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - band coverage, start-up, amplitude and model agreement bind on the
       extracted core, but only the schematic core was to run them. At code 0,
       vtune 0.2 V and cmim +10 %, 50 fF of drawn capacitance beyond the 30 fF
       estimate moves 5.75 GHz to 5.54 GHz, under the 5.6 GHz row, with both
       configurations passing
     - serious
     - once the core is drawn, lomvco.toml lists it with its layout, so band,
       startup and model simulate the extracted core in the same run, and a
       missing extraction fails the run
     - not built yet: the core layout and its configuration stand in
       ``signoff/pending``; until then band, startup and amplitude are judged
       on the schematic, which the sign-off table states
