================
lomvco datasheet
================

1. Design
=========

lomvco is a 4.8 to 5.6 GHz LC voltage-controlled oscillator, a hard macro on
IHP SG13G2 for the clock of a chip-to-chip SerDes. An NMOS cross-coupled pair
restores the loss of a 1.2 nH center-tapped tank, and a PMOS current source
feeds the center tap (ct). An 8 pF MIM capacitor at ct shorts the tail's noise
at twice the oscillation frequency, so that it is not upconverted into phase
noise. A 3-bit MIM bank selects one of eight bands, two MOS capacitors tune
within a band from vtune, and an AC-coupled CML buffer drives the divider
input. The band code b2 also switches a second tail segment, so the four
lowest bands, whose tank loss is highest, get more current.

The core (pair, tail, filter and bank) is drawn and extracted. The fine
capacitors and the buffer are schematic, and the inductor is a lumped model of
1.2 nH with a Q of 10 at 5 GHz, outside the core. A divider chain on its own
supply, vdd_div, divides the buffer's output by 2 into quadrature clocks for
the SerDes and on down to a CMOS clock, clk_div, at one sixteenth of the VCO
frequency (section 7). The VCO and the chain together are the whole circuit,
lomvco_clk. A band-select calibration search in logic counts clk_div against
a reference clock and picks the band code for a wanted frequency
(section 8).

1.1 Block diagram
-----------------

::

                   vdd                                                      vdd_div
                    |                                                          |
      ibias, en, b2 -[ tail: PMOS mirror, b2 segment, one-shot start-up kick ]-- ct --+--[ filter: 8 pF cmim ]-- vss
                            |                                               |
                           ibuf                        [ inductor 1.2 nH, center tap at ct ]
                            |                             |                          |
                            |              p -------------+--------------------------+------------- n
                            |              |   [ pair: cross-coupled NMOS, 2 x 160 um ]            |
                            |              |   [ bank: 7 cmim units p to n, b2 b1 b0, off plates at ct ]
                            |              |   [ fine: MOS capacitors, AC-coupled, vtune ]         |
                            +--------------+---[ buffer: AC-coupled CML, 1.6 mA ]------------------+
                                                         |            |
                                                       outp         outn
                                                         |            |
      ibias_div, en --[ bias mirror ]--[ prescaler: CML master-slave /2 ]--> outi_p outi_n (I), outq_p outq_n (Q), f/2
                                             | I                        | Q
                                       [ divider: CML /2 ]        [ running copy, load only ]
                                             |
                                       [ CML to CMOS ]--[ CMOS /4, reset by en ]--> clk_div, f/16
                                                                                       |
      clk_ref, rst_n, start, target[11:0] --[ calibration search: window count, SAR ]--+--> code to b2 b1 b0, busy, done, error

1.2 Ports
---------

The VCO, lomvco, has the ports below, in the order of its subcircuit. The
whole circuit adds the chain's ports of section 7.1.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Port
     - Direction
     - Range
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - one supply for every block
   * - vss
     - supply
     - 0 V
     - ground
   * - ibias
     - input
     - 300 uA, sunk
     - reference for the tail and buffer mirrors. The current is drawn out of
       the pin by an NMOS sink (in the testbench, the PLL bias block's mirror
       of 40 um / 1 um)
   * - en
     - input
     - CMOS, vss or vdd
     - high runs the VCO, low turns the tail, its mirror and the buffer off.
       The testbench drives it through 200 ohm with a 100 ps edge
   * - b2, b1, b0
     - input
     - CMOS, code 0 to 7
     - band code n = 4 b2 + 2 b1 + b0, 0 the highest band and 7 the lowest.
       Driven through 200 ohm in the testbench
   * - vtune
     - input
     - 0.2 to 1.0 V
     - fine tune, frequency falls as vtune rises. It feeds the two fine gates
       through rppd of about 1.8 kohm each. The testbench drives it through
       10 kohm from the loop filter
   * - outp, outn
     - output
     - CML
     - buffered clock to the divider input, rppd loads to vdd; inside
       lomvco_clk they drive the prescaler

1.3 Operating conditions
------------------------

The rows of the specification are judged over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - supply vdd_div, within 0.1 V of vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - ibias, sunk from the pin
     -
     - 300
     -
     - uA
   * - vtune
     - 0.2
     - 0.6
     - 1.0
     - V
   * - band code
     - 0
     - 4
     - 7
     -
   * - load on outp and outn
     -
     - the chain's prescaler
     -
     - its clock input through 144 fF of cmim (23 fF measured before its
       clock pair grew from 8 to 10 um, not measured since) and 15 fF of wire
       on each side

The sign-off corners pair slow process with 1.08 V and fast process with
1.32 V, and move the passives with the transistors: tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 125 C, wcs passives) and
ff_cold (1.32 V, -40 C, bcs passives), each with vdd_div at vdd.

1.4 Absolute maximum ratings
----------------------------

The ratings below are the ends of what was simulated. No run went beyond
them, so no higher rating is given.

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - Parameter
     - Rating
     - Reason
   * - vdd and vdd_div to vss
     - 1.32 V
     - highest supply simulated. The peak drain-source and gate-drain voltages
       of the pair, tail and bank switches and the fine gates stay at 1.33 V
       or less there (device_stress, ff_cold), against its 1.5 V limit
   * - vtune
     - 0.2 to 1.0 V
     - device_stress holds over this range at every corner. With vtune at vdd
       the fine capacitor gates peak at 1.63 V at ff_cold and 1.51 V at tt
       (gate_peak_vdd_v of the band bench, codes 0, 4 and 6), above the 1.5 V
       limit, so vtune must not be taken to vdd
   * - en, b2, b1, b0
     - vss to vdd
     - CMOS inputs, simulated at the rails only
   * - temperature
     - -40 to 125 C
     - simulated range

2. Results
==========

Every figure in this datasheet comes from one run unless it names another:
``.ci/run`` in a fresh clone of commit fea8f44, with an empty HOME, on
2026-12-25 (the CI run), which ended SIGNOFF PASS on both
``signoff/lomvco.toml`` and ``signoff/lomvco_core.toml``. Its folder
``build/signoff/lomvco`` in that clone holds the waveforms and spectra that
the plots are drawn from. In that run the core is the extracted layout
(Magic's extraction with each device's fingers merged), and the fine
capacitors, buffer, inductor and divider chain are schematic. The sign-off
tool labels such rows "met on the schematic", since those cells have no
layout. Figures of the model are marked as such.

2.1 Rows of the specification
-----------------------------

The table gives each row of the specification at its worst corner, from the
CI run. The margin is the distance from the worst figure to the limit.

.. list-table::
   :header-rows: 1
   :widths: 17 19 17 15 17 15

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - band_low
     - 4.8 GHz or less
     - 4.607 GHz
     - ff_cold
     - 193 MHz
     - extracted core
   * - band_high
     - 5.6 GHz or more
     - 5.896 GHz
     - ss_hot
     - 296 MHz
     - extracted core
   * - band_overlap
     - 30 MHz or more
     - 161 MHz
     - ss_hot
     - 131 MHz
     - extracted core
   * - startup
     - 100 ns or less
     - 8.2 ns
     - ss_hot
     - 91.8 ns
     - extracted core
   * - settle
     - 2 % or less
     - 0.028 %
     - ss_hot
     - 1.97 %
     - extracted core
   * - amplitude
     - 0.4 to 1.3 V
     - 0.806 to 1.068 V
     - ss_hot, ff_cold
     - 0.406 V low, 0.232 V high
     - extracted core
   * - gm_margin
     - 2.5 or more
     - 2.74
     - ss_hot
     - 0.24
     - extracted core
   * - tail_filter
     - 6 dB or more
     - 7.8 dB
     - ff_cold
     - 1.8 dB
     - extracted core
   * - imbalance
     - 3 % or less
     - 1.43 %
     - tt, sample 30 of 30
     - 1.57 %
     - extracted core
   * - power
     - 10 mW or less, tt, on vdd
     - 8.49 mW
     - tt
     - 1.51 mW
     - extracted core
   * - function_tt
     - 0.3 V or more, tt
     - 0.483 V
     - tt
     - 0.183 V
     - extracted core
   * - function
     - 0.3 V or more
     - 0.441 V
     - ss_hot
     - 0.141 V
     - extracted core
   * - chain_tt
     - no error, tt
     - 0
     - tt
     -
     - extracted core, whole circuit
   * - chain
     - no error
     - 0
     - every corner
     -
     - extracted core, whole circuit
   * - model
     - 1 % or less
     - 0.398 %
     - ss_cold
     - 0.60 %
     - model against extracted core
   * - cal_search
     - 0 targets held with less than 50 MHz to spare
     - 0 (74.0 MHz least spare)
     - every corner (least spare at ff_cold)
     - 24.0 MHz
     - model
   * - cal_reset
     - 0 outputs unknown after reset
     - 0
     - Icarus
     -
     - RTL in Icarus
   * - cal_route
     - 0 routing violations
     - 0
     - routed layout
     -
     - routed layout
   * - cal_slack_slow
     - 0 ns or more, 1.08 V, 125 C, 5 % derate
     - 0.128 ns (setup)
     - slow library
     - 0.128 ns
     - routed layout
   * - cal_slack_fast
     - 0 ns or more, 1.32 V, -40 C, 5 % derate
     - 0.163 ns (hold)
     - fast library
     - 0.163 ns
     - routed layout
   * - phase_noise (stretch)
     - -110 dBc/Hz or less at 1 MHz, tt
     - -105.0 dBc/Hz, estimate, missed
     - tt, code 0, vtune 0.235 V
     - -5.0 dB
     - extracted core
   * - flicker_corner (stretch)
     - 1 MHz or less, tt
     - 861 kHz, estimate
     - tt, at the phase_noise point
     - 139 kHz
     - extracted core
   * - core_area (stretch)
     - reported
     - 30107 um2
     - bounding box
     -
     - layout

The gm_margin row is judged at ss_cold and ss_hot only, and power, chain_tt
and function_tt at tt only, as the specification names them. The power row
was written for the VCO and is judged on vdd alone; the chain's own supply is
given in section 7.4. The two stretch rows of the phase noise are estimates
from ``.noise`` and settled transients (section 3.3), read at the steepest
Kvco; the stretch rows are printed and gate nothing. The calibration rows
are judged once each, except cal_search, which runs inside the model bench
at every corner on the parameters fitted in the same run (section 8.4).

2.2 Rows of the project
-----------------------

The project adds rows of its own for device stress, the start phase, the
start-up kick without a reference, the settling of the band runs, the tune
port, the chain with en low, the quadrature of I and Q under mismatch, the
power of the VCO and chain together, and the calibration search's error cases
and picks in Icarus. They are given below from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 17 19 17 15 17 15

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - device_stress
     - 1.5 V or less
     - 1.33 V
     - ff_cold
     - 0.17 V
     - extracted core
   * - start_phase
     - 0.9 or more
     - 0.9995
     - ff_cold
     - 0.0995
     - extracted core
   * - open_reference
     - 0.2 mA or less peak to peak
     - 0.035 mA
     - ss_hot
     - 0.165 mA
     - extracted core
   * - gate_offset
     - 4 mV or less
     - 0.39 mV
     - tt
     - 3.61 mV
     - extracted core
   * - fine_range
     - 100 fF or more
     - 104.2 fF
     - ff_cold
     - 4.2 fF
     - extracted core
   * - tune_tau
     - 16 ns or less
     - 5.2 ns
     - ss_hot
     - 10.8 ns
     - extracted core
   * - tune_load
     - 0.15 mS or less
     - 0.134 mS
     - ss_cold
     - 0.016 mS
     - extracted core
   * - tune_fm
     - -116 dBc/Hz or less, tt
     - -118.8 dBc/Hz, estimate
     - tt
     - 2.8 dB
     - extracted core
   * - chain_off
     - 10 uA or less
     - 3.09 uA
     - ss_hot
     - 6.9 uA
     - whole circuit
   * - chain_clk_off
     - 0.1 V or less
     - 0.9 uV
     - ss_hot
     - 0.1 V
     - whole circuit
   * - quadrature
     - -3 to 3 degrees
     - -1.22 to 1.76 degrees
     - tt, samples 17 and 9 of 30
     - 1.24 degrees
     - extracted core, prescaler
   * - total_power (stretch)
     - 10 mW or less, tt
     - 12.3 mW, missed
     - tt
     - -2.3 mW
     - whole circuit
   * - cal_error
     - 0 error cases missed
     - 0 of 5
     - Icarus
     -
     - RTL in Icarus
   * - cal_pick
     - 0 searches off the nearest band
     - 0 of 7
     - Icarus
     -
     - RTL in Icarus

The fine range misses 100 fF at two crossings outside the sign-off corners
(82.1 fF at ff_hot_lv and 98.7 fF at ss_hot_bcs, from ``make crossings``),
where band_overlap still holds with 128.6 and 186.1 MHz, and chain_off misses
at ff_hot_lv (34.0 uA). The crossings table (lomvco at crossings, section 2)
gives every row there.

3. Tune port
============

3.1 Tuning gain
---------------

Kvco is the slope from vtune = 0.2 V to 1.0 V at each code, from the band
bench of the CI run (extracted core), in MHz/V. It is negative because the
frequency falls as vtune rises.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0
     - -597
     - -726
     - -585
     - -562
   * - 1
     - -551
     - -664
     - -538
     - -522
   * - 2
     - -510
     - -612
     - -497
     - -487
   * - 3
     - -475
     - -567
     - -460
     - -456
   * - 4
     - -418
     - -487
     - -401
     - -407
   * - 5
     - -393
     - -455
     - -375
     - -384
   * - 6
     - -370
     - -427
     - -352
     - -363
   * - 7
     - -350
     - -403
     - -332
     - -345

3.2 Bandwidth and load
----------------------

The tuneport bench steps vtune from 0.575 to 0.625 V at code 4 with the VCO
running and settled, and fits the time constant of the mean of the two fine
gates. Its figures from the CI run are given below. The longest time
constant, 5.2 ns at ss_hot, puts the port's pole near 31 MHz, well above the
1 to 2 MHz loop bandwidth of a SerDes PLL. The port presents about 5 pF to
its source (lomvco design notes, section 1.3).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
   * - Kvco at 0.6 V, code 4 (MHz/V)
     - -423
     - -631
     - -387
     - -349
     -
   * - time constant of the fine gates (ns)
     - 4.43
     - 4.94
     - 5.20
     - 3.85
     - 16 or less
   * - load of the two gate resistors on the tank (mS)
     - 0.127
     - 0.134
     - 0.123
     - 0.125
     - 0.15 or less
   * - FM term of the gate resistors at 1 MHz (dBc/Hz, estimate)
     - -118.8
     - -116.0
     - -117.8
     - -122.0
     - -116 or less at tt

3.3 Phase noise
---------------

ngspice has no periodic noise analysis, so the phase noise is an estimate. It
is the sum of the terms below, each taken from ``.noise`` at the operating
point and from settled transients (phasenoise bench at tt, CI run). The
terms are read where Kvco is steepest at codes 0, 4 and 7: a vtune ramp read
against the mean of the fine gates finds the steepest 50 mV chord, and a
settled pair of runs 25 mV either side of it gives Kvco. The core's white
floor is Leeson's formula with the pair's drain noise and the tank's Rp and
Q. The tune resistors' FM term is the noise on the mean of the two fine
gates times Kvco. The tail terms are the tail's noise current into ct times
the pushing, measured with the reference current 2 % above and below
300 uA, and the tail's white noise near twice the carrier times its
conversion through the center tap's second harmonic, measured by a small
current injected into ct at 2 f0 + 300 MHz, both sidebands counted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term at 1 MHz
     - Code 0, 0.235 V
     - Code 4, 0.227 V
     - Code 7, 0.286 V
   * - core white floor (Leeson)
     - -114.4 dBc/Hz
     - -115.9 dBc/Hz
     - -116.7 dBc/Hz
   * - tune resistors' FM
     - -109.6 dBc/Hz
     - -113.4 dBc/Hz
     - -115.1 dBc/Hz
   * - tail flicker by pushing
     - -108.4 dBc/Hz
     - -108.6 dBc/Hz
     - -109.5 dBc/Hz
   * - tail white by pushing
     - -116.6 dBc/Hz
     - -116.8 dBc/Hz
     - -117.6 dBc/Hz
   * - tail white folded from 2 f0
     - -133.9 dBc/Hz
     - -134.4 dBc/Hz
     - -136.2 dBc/Hz
   * - sum
     - -105.0 dBc/Hz
     - -106.4 dBc/Hz
     - -107.4 dBc/Hz
   * - 1/f-cubed corner
     - 861 kHz
     - 1.49 MHz
     - 1.63 MHz
   * - Kvco, settled
     - -1216 MHz/V
     - -782 MHz/V
     - -643 MHz/V
   * - pushing by tail current
     - -23.6 MHz/mA
     - -17.5 MHz/mA
     - -15.9 MHz/mA

The worst point, code 0 at vtune 0.235 V, gives -105.0 dBc/Hz and misses the
stretch row's -110 dBc/Hz. The steepest points lie at the bottom of the tune
range, and there the pushing is about ten times its value at 0.6 V
(-2.5 MHz/mA at code 4), so the tail's flicker and the tune resistors' FM lead
the sum. The flatter tune curve of the plan's next step is the design's answer.
A scratch copy of the bench read at code 4 and 0.6 V gave -114.2 dBc/Hz,
and its tail white terms there (-134.2 dBc/Hz baseband and -134.2 dBc/Hz
folded, -131.2 dBc/Hz together) lie within 0.3 dB of the design review's
impulse-sensitivity estimate of -131.5 dBc/Hz. The noise of the testbench's own
50 ohm vtune source (-122.1 dBc/Hz at code 0) is left out of the sum.

.. figure:: img/phase_noise.png
   :alt: phase-noise estimate by term against offset, tt, worst code

   Phase-noise estimate by term from 10 kHz to 10 MHz at tt at the worst
   point (code 0, vtune 0.235 V), drawn from the phasenoise outputs of the CI
   run (extracted core, fine capacitors and buffer schematic). Each term is
   recomputed over offset from the bench's own files and agrees with its
   printed 1 MHz figure within 0.01 dB. The core floor is known as one white
   level and is drawn at its Leeson slope; Kvco and pushing are taken as flat
   over offset.

4. Start-up, code steps and tuning records
==========================================

4.1 Start-up
------------

The startup bench runs code 7 at vtune 1.0 V, the slowest start, with en rising
in 100 ps and about 1 mV of differential charge on the tank, once of each
sign. The table gives the CI run's figures at each corner (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - t90, +1 mV (ns)
     - t90, -1 mV (ns)
     - ripple, worse run (%)
     - phase_follow
   * - tt
     - 5.34
     - 5.35
     - 0.019
     - 1.000
   * - ss_cold
     - 7.54
     - 7.55
     - 0.028
     - 1.000
   * - ss_hot
     - 8.21
     - 8.21
     - 0.028
     - 1.000
   * - ff_cold
     - 3.61
     - 3.61
     - 0.013
     - 1.000

At ss_hot the tank's start decays to a few microvolts before the tail is on,
and the two runs still end in antiphase, so the output phase follows the
start.

A third run leaves ibias open (the testbench's sink has no reference
current) with en high. The start-up kick fires once after en rises and then
latches off until en falls, so the tail sits still: the supply current over
60 to 200 ns has a mean of 0.014 to 0.026 mA and a peak-to-peak swing of
0.020 to 0.035 mA over the four corners (open_mean_ma and open_swing_ma, row
open_reference). The first kick, which re-armed whenever the detector fell,
ran in 15 to 40 ns bursts of up to 2.7 mA there (lomvco design review
findings, section 4, H1).

.. figure:: img/startup.png
   :alt: start-up envelope from +1 mV and -1 mV at ss_hot

   Start-up at ss_hot from +1 mV and -1 mV, drawn from the startup outputs of
   the CI run (extracted core, fine capacitors and buffer schematic). Top, the largest tank swing in each
   0.25 ns over the whole 120 ns. Bottom, the last 2 ns of both runs.

4.2 Code steps
--------------

The code is stepped from 3 to 4 and from 4 to 3 while the VCO runs at ss_hot,
vtune 0.6 V, with b2, b1 and b0 moving together in 100 ps (lomvco design
review findings, section 1, R12). The record is made by ``make codesteps``,
outside CI, on the extracted core at commit d006ccd, and
``doc/records/codesteps.rst`` holds all its figures. The main ones are given
below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - Unit
     - 3 to 4
     - 4 to 3
   * - amplitude before and settled after the step
     - V
     - 0.817, 0.935
     - 0.935, 0.817
   * - lowest cycle amplitude after the step
     - V
     - 0.308
     - 0.371
   * - amplitude within 2 % of its new value
     - ns
     - 6.49
     - 5.79
   * - lowest output amplitude (outp to outn)
     - V
     - 0.200
     - 0.243
   * - frequency before and settled after the step
     - GHz
     - 4.9726, 4.8219
     - 4.8231, 4.9701
   * - frequency within 0.1 % of its new value
     - ns
     - 17.25
     - 19.36

A step while running dips the swing by 55 to 62 % for about 3 ns, under the
0.4 V floor of the settled amplitude, and the divider input falls to about
0.2 V. The units switched on conduct fully only once their plates have
discharged from ct and their gates are high, and the gates of units 4 to 7
rise in 2.1 to 3.4 ns against 0.7 ns for unit 1, since the bank's inverters
are of one size for every bit. The band code should therefore be changed
only while the loop is open (band selection), not while it is locked.

.. figure:: img/codesteps.png
   :alt: tank envelope around the code steps 3 to 4 and 4 to 3 at ss_hot

   Differential tank voltage and its envelope around each code step at
   ss_hot, drawn from ``build/records/spec/codestep/ss_hot``.

4.3 Tuning curves and band select
---------------------------------

The full tuning curves and the band-select table are records too long for CI,
so they come from the Verilog-A model.

``make records`` sweeps the compiled model with the parameters of the CI
run (section 4.4) and writes ``build/records/model/tuning.csv``
(every code from 0.2 to 1.0 V at each corner, with Kvco along the curve; a
data file, not committed) and
``doc/records/band_select.rst`` (the code and vtune for each 50 MHz from 4.8
to 5.6 GHz at each corner). These are model figures. Kvco along the curve is
steepest near 0.35 to 0.4 V at code 0 (-1248 MHz/V at tt, -1330 MHz/V at
ss_cold) and flattens to -10 to -38 MHz/V at 1.0 V at code 7. At tt the
model's steepest Kvco at codes 0, 4 and 7 (-1248, -854 and -677 MHz/V, at
0.35 V) is 3 to 9 % steeper than the settled transistor figures of section
3.3, and at 0.6 V, code 4, it is 5 to 13 % flatter than the tuneport
figures of section 3.2 over the corners, because one tanh step does not
follow the C-V of the swing-averaged fine capacitors. A loop design should
therefore take Kvco from the transistor figures of sections 3.1 to 3.3.

.. figure:: img/tuning.png
   :alt: frequency against vtune for the eight codes

   Frequency against vtune for the eight codes at tt, with the other corners
   as thin lines, from the Verilog-A model (``build/records/model/tuning.csv``).

The band bench gives the two ends of every band on transistors. Its figures
from the CI run (extracted core) are given below, in GHz from vtune = 1.0 V
to 0.2 V.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0
     - 5.435 to 5.913
     - 5.394 to 5.974
     - 5.428 to 5.896
     - 5.451 to 5.901
   * - 1
     - 5.261 to 5.702
     - 5.205 to 5.737
     - 5.235 to 5.666
     - 5.295 to 5.712
   * - 2
     - 5.103 to 5.512
     - 5.036 to 5.526
     - 5.063 to 5.460
     - 5.152 to 5.541
   * - 3
     - 4.962 to 5.342
     - 4.885 to 5.339
     - 4.909 to 5.277
     - 5.024 to 5.389
   * - 4
     - 4.825 to 5.160
     - 4.736 to 5.125
     - 4.761 to 5.082
     - 4.898 to 5.224
   * - 5
     - 4.712 to 5.026
     - 4.616 to 4.980
     - 4.639 to 4.939
     - 4.794 to 5.101
   * - 6
     - 4.607 to 4.903
     - 4.505 to 4.847
     - 4.527 to 4.808
     - 4.697 to 4.987
   * - 7
     - 4.510 to 4.790
     - 4.403 to 4.725
     - 4.423 to 4.688
     - 4.607 to 4.883

4.4 Model agreement
-------------------

The model maps code and vtune to frequency as a static function, with its
parameters fitted at each corner. The row model requires it to agree with the
extracted core within 1 % in frequency at every corner.

The model bench fits the five parameters at each corner to 11 settled
transients of the whole VCO on the extracted core and checks the compiled
model against 6 more at other codes and tune voltages. The table gives its
figures from the CI run, in fF and V, with the worst check error against the
row's 1 %.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - C0
     - Cu
     - Cf
     - V0
     - Vs
     - error_pct
     - worst point
   * - tt
     - 645.1
     - 46.05
     - 71.21
     - 0.368
     - 0.255
     - 0.175 %
     - code 1, 0.3 V
   * - ss_cold
     - 646.8
     - 51.49
     - 83.09
     - 0.422
     - 0.279
     - 0.398 %
     - code 3, 0.2 V
   * - ss_hot
     - 645.7
     - 51.58
     - 73.11
     - 0.364
     - 0.276
     - 0.231 %
     - code 3, 0.2 V
   * - ff_cold
     - 645.9
     - 40.57
     - 65.59
     - 0.358
     - 0.228
     - 0.235 %
     - code 1, 0.3 V

The worst error, 0.398 % at ss_cold, leaves a margin of 0.60 % to the row.

5. Changes from the 16 nm design
================================

lomvco ports a 16 nm FinFET SerDes VCO of the same topology and band (Oscillator
fundamentals: feedback oscillation, start-up conditions, steady state, the
negative-resistance model and basic LC topologies, section 2.5). The table
gives what changed and why. The 16 nm figures are those of that section.

.. list-table::
   :header-rows: 1
   :widths: 16 24 28 32

   * - Item
     - 16 nm design
     - lomvco
     - Reason
   * - supply and device headroom
     - 1.0 V supply, simulated at 0.9 V (typical) and 0.81 V (slow, -40 C)
     - 1.2 V supply, 1.08 to 1.32 V, on the kit's lv devices, held to 1.5 V
       drain-source and gate-drain (device_stress)
     - the specification's supply. The tail is sized for 0.3 V across it at
       ss_cold. The tank swing comes near 1.5 V on the off bank plates, which
       are biased from ct (lomvco design review findings, section 1, R5), and
       on the fine gates, so vtune is held to 1.0 V (section 3, C6).
       device_stress is 1.33 V at worst
   * - inductor Q
     - 1.2 nH, Q = 18 at 5 GHz
     - 1.2 nH, Q = 10 at 5 GHz (two 0.375 nH halves with k = 0.6 and
       1.885 ohm each); loaded tank Q 9.1 and Rp 373 ohm at tt, code 4,
       vtune 0.227 V (phasenoise, CI run)
     - the specification's inductor model. The lower Rp needs more gm for a
       start margin of 2.5 at slow process and 1.08 V
   * - pair and tail current
     - NMOS 24 um / 30 nm (gm about 12 mS), tail 4 mA, 6 mW budget
     - NMOS 2 x 160 um / 0.13 um. Tail 4.74 mA at code 4, tt (phasenoise,
       CI run), with a b2 segment for codes 4 to 7. 8.49 mW at tt against
       10 mW
     - gm_margin reaches 2.74 at ss_hot with the fine capacitors' channel
       loss counted. One tail current cannot hold 0.4 to 1.3 V across the
       spread of Rp over band and corners (section 1, R3)
   * - tuning elements
     - varactor array, 0.8 to 1.6 pF
     - 3-bit bank of seven cmim units switched by NMOS, and two inversion-mode
       lv NMOS (254 um / 0.3 um, gate to vss) AC-coupled through 32 um x
       32 um cmim and biased from vtune through rppd of about 1.8 kohm
     - the kit's other varactor devices did not fit: the hv NMOS has a Q near
       10, a PMOS in accumulation has its well loss unmodelled, and the
       svaricap reaches its low state only with the well above vss (design
       notes, section 1.3). The coupling keeps the bias off the tank's common
       mode. The fine range is 104.2 fF or more at the sign-off corners
   * - tail filter
     - 2 pF at the tail, a low-impedance path at 5 GHz, about 6 dB less tail
       noise
     - 8 pF cmim (4 x 36.5 um x 36.5 um) from ct to vss
     - 2 pF against the 5 to 18 ohm at ct from 9.6 to 11.2 GHz gives 4 to
       5 dB, under the specification's 6 dB at twice the oscillation frequency
       (section 1, R4). tail_filter is 7.8 dB at worst (ff_cold)

The 16 nm section gives -108 dBc/Hz at 1 MHz at typical from its own
simulation. lomvco's estimate is -105.0 dBc/Hz at tt at its worst point
(code 0, vtune 0.235 V) and -114.2 dBc/Hz at code 4 and 0.6 V (section 3.3),
from ``.noise`` and not from a periodic noise analysis, so the two are not
compared directly.

6. Core area and layout
=======================

The drawn core measures 30107 um2 (bounding box, lomvco_core.area_um2), 0.4 %
over the plan's budget of 30000 um2, since the start-up kick gained its latch
(seven devices). The figure comes from ``signoff run
signoff/lomvco_core.toml`` in the CI run (SIGNOFF PASS: drc, lvs, pex, the
row function on the extracted core and the planted layout fault). The
inductor lands on p, n and ct at the top edge.

Every part of N+ Activ outside NWell in the drawn layout lies within 18.4 um
of a substrate tie, against the 20 um of the kit's rule LU.b (``make
layout`` in the CI run, which stops on a part beyond it). The kit's deck, which signoff runs, flags only an N+ Activ
shape that lies wholly beyond the 20 um, so this reach is the project's own
check.

.. figure:: img/lomvco_core_layout.png
   :alt: layout of the lomvco core
   :width: 280px

   Layout of the core, drawn by ``layout/lomvco_core_png.py`` from the GDS
   that ``make layout`` builds: the pair at the top, the bank below it, the tail's switches and
   logic, the tail array and the 8 pF filter at the bottom.

7. Divider chain
================

The divider chain runs from its own supply, vdd_div, and takes the buffer's
outputs. A CML master-slave prescaler divides them by 2, and its two latches'
outputs are the quadrature clocks I (master) and Q (slave). A second CML
divide-by-2 hangs on I, and a running copy of it loads Q, so the two phases
see the same load. A CML-to-CMOS converter (an NMOS pair with mirrored diode
loads into a push-pull stage and two inverters) and two true single-phase
toggle stages bring the clock down to clk_div at one sixteenth of the VCO
frequency. Both CML stages take their clock through cmim with the clock
gates biased from a divider of vdd_div, so the buffer's common mode
(vdd - 0.24 V) does not set their headroom when vdd_div differs from vdd. A
mirror from ibias_div (100 uA) feeds 50 uA to each CML stage. With en low the
mirror's pin is opened and its outputs turned off, every tail is off, and the
CMOS stages are reset so that clk_div is held low, because an unclocked CML
divider runs free and would feed the counter a false frequency.

7.1 Ports and conditions
------------------------

The chain's ports are those of the whole circuit, lomvco_clk, beyond the
VCO's.

.. list-table::
   :header-rows: 1
   :widths: 22 12 26 40

   * - Port
     - Direction
     - Range
     - Description
   * - vdd_div
     - supply
     - 1.08 to 1.32 V, within 0.1 V of vdd
     - chain supply
   * - ibias_div
     - input
     - 100 uA, sunk
     - reference for the chain, drawn out of the pin by an NMOS sink
   * - en
     - input
     - CMOS, vss or vdd
     - shared with the VCO; low turns the chain off and holds clk_div low
   * - outi_p, outi_n, outq_p, outq_n
     - output
     - CML, rppd loads to vdd_div
     - f/2 in quadrature, Q lagging I by 90 degrees; 10 fF or less on each,
       as simulated
   * - clk_div
     - output
     - CMOS on vdd_div
     - f/16, to the calibration search and the PLL's divider; simulated into
       a minimum inverter and 20 fF

7.2 Results
-----------

The chain bench runs the whole circuit, lomvco_clk, with the extracted core,
at code 0 with vtune at 0.2 V (the top of the band) and code 7 with vtune at
1.0 V (the bottom), and counts from 15 to 55 ns every cycle of I, Q and
clk_div that is not 2, 2 and 16 input periods long within a quarter period,
and every cycle where Q does not lag I. Its figures from the CI run are given
below; swings are single-ended peak to peak and the least of the two codes.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - errors, codes 0 and 7
     - 0
     - 0
     - 0
     - 0
   * - clk_div cycles counted, code 0 / code 7
     - 14 / 10
     - 14 / 10
     - 14 / 9
     - 14 / 10
   * - buffer output, differential peak (V)
     - 0.473
     - 0.414
     - 0.427
     - 0.504
   * - prescaler I swing (V)
     - 0.482
     - 0.367
     - 0.343
     - 0.546
   * - second divider swing (V)
     - 0.454
     - 0.353
     - 0.368
     - 0.513
   * - quadrature error, worse code (degrees)
     - 0.10
     - 0.12
     - 0.10
     - 0.06
   * - clk_div duty (%)
     - 52.1 to 52.7
     - 53.4 to 54.6
     - 53.4 to 54.6
     - 51.4 to 51.8
   * - chain current on vdd_div (mA)
     - 3.23
     - 2.46
     - 2.70
     - 3.80

Under mismatch (30 samples at tt, code 4, vtune 0.6 V, imbalance bench with
the prescaler as the buffer's load) Q lags I by 90 degrees within -1.22 to
1.76 degrees (row quadrature). With en low the chain draws 0.008 to 3.09 uA
on vdd_div over the four corners and clk_div stays within 0.9 uV of vss (rows
chain_off and chain_clk_off, power bench). The prescaler swings above the
plan's 0.4 V at tt and ff_cold, where its tails run above their ss_hot
current. The chain also divides with no error at the six crossings of
``make crossings``, among them vdd_div 0.1 V above vdd at ss_hot and 0.1 V
below it at ff_cold (lomvco at crossings, section 2).

7.3 Input sensitivity
---------------------

The prescaler's least dividing input against frequency comes from
``make sensitivity``, outside CI, on the prescaler's schematic with its bias
and loads, the buffer replaced by a sine at its output common mode behind
300 ohm (lomvco prescaler input sensitivity, sections 1 to 3, from commit
5056255). The latches free-run at 6.14 GHz at tt, 5.46 GHz at ss_hot and
6.84 GHz at ff_cold, input equivalent, and the curve is least sensitive near
there (20 mV). Toward the bottom of the chain's input range it needs more:
291 mV at 4.5 GHz at tt, 233 mV at ss_hot and 364 mV at ff_cold, against the
plan's 200 mV over 4.3 to 6.2 GHz, which is missed and stands in
``signoff/pending``. The buffer gives 0.414 V or more in the chain bench, so
the least margin is at ff_cold at the bottom of the band (about 4.6 GHz with
0.50 V against about 0.36 V needed).

.. figure:: img/sensitivity.png
   :alt: least dividing input of the prescaler against frequency

   Least differential peak at the prescaler's input that divides, against
   frequency, at tt, ss_hot and ff_cold (``make sensitivity``, schematic
   prescaler), with the plan's 200 mV budget dashed and the chain's input
   range shaded.

7.4 Power by supply
-------------------

The table gives the power of each supply at tt, code 7, from the power
bench of the CI run. The specification's power row is judged on vdd, the
VCO's supply, for which it was written; the chain's supply is given beside
it, and the sum misses the project's own aim of 10 mW (stretch row
total_power).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Supply
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - vdd, VCO with its references (mW)
     - 8.49
     - 6.67
     - 6.90
     - 10.35
   * - vdd_div, divider chain (mW)
     - 3.84
     - 2.62
     - 2.87
     - 4.98
   * - both (mW)
     - 12.33
     - 9.29
     - 9.77
     - 15.33

The chain draws 3.20 mA at tt against the plan's 2.5 mA, because each
prescaler latch needs 0.8 mA for its hold gain at ss_hot (lomvco design
notes, section 6.1).

8. Calibration search
=====================

The calibration search, lomvco_cal, picks the band code for a wanted
frequency. It counts clk_div in a window of 256 clk_ref cycles and compares
the count with target. Three successive-approximation windows, at code 4, then
at code 2 or 6, then at an odd code, bracket the target between two adjacent
codes, and the code whose count lies nearer the target is taken. A fourth
window, at code 0, is run only when every count fell below the target. Each
window opens 32 clk_ref cycles after a code change, so that the tank and the
tune port have settled. The search is synthesisable SystemVerilog
(``rtl/lomvco_cal.sv``) and is hardened by the kit's stock OpenROAD flow.

The window enable crosses into clk_div through two flops and returns to
clk_ref through two more as an acknowledge. The 12-bit counter clears on the
first clk_div edge of a window, and its count is read in clk_ref only once
the acknowledge has fallen, when the counter has stopped. rst_n is asserted
asynchronously and released into each clock domain through its own
synchronizer.

8.1 Ports
---------

The search has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - reference clock, 100 MHz nominal, up to 156.25 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a search; it is synchronized into clk_ref, so
       the search begins three clk_ref cycles later
   * - target[11:0]
     - input
     - the wanted frequency as a count of clk_div cycles in one window; it
       must be held while busy is high
   * - clk_div
     - input
     - f/16 from the divider chain
   * - code[2:0]
     - output
     - band code, to b2 b1 b0; 4 after reset
   * - busy
     - output
     - high from the start of a search to its end
   * - done
     - output
     - rises when a search ends, with or without error, and falls at the
       next start
   * - error
     - output
     - high when the last search failed; code is then the code that was set
       before that search

8.2 Use
-------

The target is computed from the wanted VCO frequency f and the reference
frequency f_ref as

::

   target = round(256 f / (16 f_ref)) = round(16 f / f_ref)

At 100 MHz one count is 6.25 MHz of VCO frequency, so 4.8 GHz is 768 and
5.6 GHz is 896. While busy is high the PLL must hold vtune at the
calibration voltage, 0.42 V, with the loop open, because every window reads
the frequency at that voltage. Once done rises without error, the loop can
be closed on the picked band.

A search takes three windows, or four when the counts of codes 4, 2 and 1 all
fall below the target. Each window takes 32 settling cycles, 256 counting cycles
and the handshake, about 295 clk_ref cycles in all, so that a search ends
within about 11.7 us at 100 MHz.

8.3 Errors
----------

A search ends with error high, done high and the code set back to the one
before the search in the cases below. A dead tank with en high lets the
prescaler run free at its own frequency, so its count is plausible but does
not follow the code, and the third case catches it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Typical cause
   * - the acknowledge is not back within 8 clk_ref cycles of the window
       opening or closing
     - clk_div stopped (en low, chain off)
   * - a window counts fewer than 64 cycles
     - clk_div far too slow
   * - the first two windows differ by fewer than 12 counts
     - clk_div does not follow the code (dead tank, prescaler running free)

8.4 Results
-----------

In the model bench the search runs as a Verilator model in ngspice through
d_cosim, around the Verilog-A model with the parameters that the same bench
has just fitted at that corner. clk_div is made from the model's frequency
over 16, clk_ref runs at 100 MHz with 100 ps edges, and vtune is held at
0.42 V. The row cal_search counts the targets, every 20 MHz from 4.8 to
5.6 GHz, that the picked band holds with less than 50 MHz to spare at either
tune end of the model, and a search that ends in error or never raises done
counts too. The shortfall is the largest difference between the spare of
the band with the most spare and that of the picked band (design review,
finding D1); it gates nothing. The figures of the CI run are given below.
They are model figures.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Failures of 41
     - Least spare (MHz)
     - Shortfall (MHz)
     - Longest search (us)
   * - tt
     - 0
     - 95.2
     - 10.9
     - 11.67
   * - ss_cold
     - 0
     - 85.8
     - 84.0
     - 11.67
   * - ss_hot
     - 0
     - 81.1
     - 0.0
     - 11.67
   * - ff_cold
     - 0
     - 74.0
     - 39.5
     - 11.67

A search of three windows takes 8.76 us and one of four 11.67 us. The
calibration record (lomvco calibration search around the model, from
``make calibration`` on the parameters of the same run) runs every 10 MHz
from 4.7 to 5.8 GHz. There the least spare is 74 MHz from 4.8 to 5.6 GHz.
Below 4.8 GHz the search picks codes 5 to 7 and above 5.6 GHz code 0, every
search ends without error, and each picked band still holds its target.

The Icarus testbench (calreset) resets the search with every other input
unknown, then drives the inputs and releases the reset. No output bit was
unknown after reset (row cal_reset). It then runs seven ordinary searches
around a behavioural clk_div that follows the code, each of which ended on
the band nearest the target (row cal_pick), and five error cases: clk_div
stopped before a search, stopped in its first and in its third window, held
at one frequency whatever the code, and too slow to count. Each raised error
with the code kept (row cal_error).

8.5 Layout and timing
---------------------

The search is hardened by the kit's stock OpenROAD flow (``flow/``, run by
the bench calflow) on the sg13g2_stdcell library. Its constraints time
clk_ref at 6.4 ns and clk_div at 2.5 ns (400 MHz, above the 388 MHz of
6.2 GHz over 16) as asynchronous clocks. The count bus carries a max delay of
one clk_ref period, and only the path into the first flop of each
synchronizer is false. The routed layout is read in OpenSTA one library at a
time with the flow's extracted parasitics and a derate of 5 % early and late.
The figures of the CI run are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - worst setup slack (ns)
     - 0.128
     - 1.521
   * - worst hold slack (ns)
     - 0.404
     - 0.163

Detailed routing ended with no violation. The block holds 1236 cells, 80 of
them flip-flops, with 15923 um2 of cell area at 41 % of the core, on a die of
233.5 um by 233.5 um. The tightest path is the carry of the 12-bit counter at
clk_div, at the slow library.
