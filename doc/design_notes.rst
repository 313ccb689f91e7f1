===================
lomvco design notes
===================

1. Design failures
==================

Each failure found while building the circuit is listed with its cause and
the fix. Block figures of the first circuit come from scratch runs of single
leaves at the four corners of the sign-off set, outside the repository.
Figures of the whole VCO before a fix come from ``signoff sim`` runs of the
benches under ``benches/`` on that earlier circuit, in scratch folders.
Figures after a fix of the first circuit (schematic core) come from the
``.ci/run`` run in a fresh clone that the README of that release quoted
(commit fb8b01c); figures after a fix of the drawn core, and those of
section 2, come from the ``.ci/run`` run in a fresh clone that this README
quotes, unless a row names another run.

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
   * - with ibias open and en high the supply current ran in 15 to 40 ns
       bursts (0.27 to 1.77 mA at tt, 0.55 to 2.77 mA at ff_cold, scratch
       runs at code 7, vtune 1.0 V)
     - with no reference the gate line drifts back up, the detector turns
       off and the kick pulls the line down again, a relaxation loop
     - the kick's inverter became a latch: kick_done rises once the detector
       trips and holds kick_on low until en falls, so the kick fires once per
       enable (0.021 mA mean and 0.025 mA peak to peak at tt afterwards, same
       scratch runs); row open_reference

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
       gneg bench now runs the fine capacitors on the kit's card with that
       switch on (section 3), so the row gm_margin counts their loss
   * - bank plate nets named b1 and b2 shorted to the b1 and b2 ports
     - xschem joins equal labels
     - plates renamed plate_pN and plate_nN
   * - other varactor devices did not fit
     - the hv NMOS has a Q near 10, a PMOS in accumulation has its well loss
       unmodelled, and the kit's svaricap reaches its low state only with the
       well above vss
     - inversion-mode lv NMOS with VGS = vtune
   * - the first gate bias, rppd of about 20 kohm a gate, gave an FM term near
       -106 dBc/Hz at 1 MHz, a tune port pole near 2.8 MHz and 60 to 80 ns of
       gate settling after start-up
     - the resistors' thermal noise reaches the gates in full below the pole,
       and each gate carries about 2.8 pF
     - gate resistors of about 1.8 kohm with a smaller coupling ratio (below)
   * - 1.6 kohm a gate with the first coupling (cmim 35 um x 35 um, NMOS
       210 um) loaded the tank by 0.18 mS against the 0.15 mS budget
     - 0.76 of the single-ended swing reached the gate, not the 0.68 assumed,
       and the load goes with the square of that ratio over R
     - cmim 32 um x 32 um and NMOS 254 um for a ratio of 0.68; the fine
       range holds and the slope at 0.6 V falls from 498 to 435 MHz/V, so
       1.8 kohm meets both the noise and the load
   * - the band runs read the tank before the fine gates had settled
     - the kick lowers the tank's common mode by up to 90 mV, and the rig's
       10 kohm feed with the port's 5 pF holds the gates' common mode for
       about 50 ns
     - band drives vtune through 50 ohm, starts the gates 100 mV above vtune
       and reads 16 to 20 ns, and prints the offset of every gate
   * - with the gates started at vtune the offset reached 4.16 mV at ss_cold
       (code 3, vtune 1.0 V)
     - the gate time constant is longest there (5.4 ns), and 16 ns was 3 of
       them from an offset near 110 mV
     - gates started 100 mV high, so the common-mode drop leaves them within
       about 30 mV of vtune

Tune port
~~~~~~~~~

Each fine gate is coupled to its tank node by a 32 um x 32 um cmim and biased
from vtune through rppd of 2 um x 13.6 um (about 1.8 kohm, body on vss). The
tuneport bench steps vtune from 0.575 to 0.625 V at code 4 with the VCO running
and settled. It fits an exponential to the mean of the two gates over each
period, takes Kvco from the settled points on either side of the step, reads
the resistors' own dissipation against the tank swing for their load, and
takes the noise of the mean of the two gates from ``.noise``. vtune is driven
through 50 ohm in that bench, and that source's noise is left out of the FM
term. The table below gives the figures of the tuneport bench at each corner
in the CI run that the README names, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Budget
   * - Kvco at 0.6 V, code 4 (MHz/V)
     - -423
     - -631
     - -387
     - -349
     -
   * - gate time constant (ns)
     - 4.43
     - 4.94
     - 5.20
     - 3.85
     - 16 or less
   * - load of the two resistors on the tank (mS)
     - 0.127
     - 0.134
     - 0.123
     - 0.125
     - 0.15 or less
   * - resistors' noise at the mean of the gates, 1 MHz (nV/rtHz)
     - 3.85
     - 3.54
     - 4.69
     - 3.21
     -
   * - FM term of the two resistors at 1 MHz (dBc/Hz, estimate)
     - -118.8
     - -116.0
     - -117.8
     - -122.0
     - -116 or less at tt

The band bench gives the rest of the tune port at every corner, from the same
run. The fine range is the tank
capacitance swept from 0.2 to 1.0 V, taken from the two frequencies of each
code with 1.2 nH, at the code where it is smallest. The gate peak at vtune =
vdd is the highest of codes 0, 4 and 6 and is printed, not judged.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
   * - fine range (fF)
     - 110.6
     - 134.2
     - 109.1
     - 104.1
     - 100 or more
   * - band_overlap (MHz)
     - 183
     - 220
     - 161
     - 186
     - 30 or more
   * - largest gate offset from vtune (mV)
     - 0.83
     - 1.04
     - 1.30
     - 0.57
     - 4 or less
   * - fine gate peak, vtune = vdd (V)
     - 1.515
     - 1.401
     - 1.392
     - 1.629
     -
   * - device_stress, vtune 0.2 to 1.0 V (V)
     - 1.319
     - 1.322
     - 1.314
     - 1.331
     - 1.5 or less

The drift between the last two 4 ns windows stays printed for every point. It
reaches several hundred ppm at vtune = 0.2 V even with the gates within 1 mV of
vtune, because the local slope there is near 1.2 GHz/V at code 0, so the gate
offset is the measure of settling and not the drift.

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
   * - gm_margin 2.56 at ss_hot, code 7, on the extracted core with the fine
       capacitors' channel loss counted (gneg 10.26 mS against the plan's
       10.5 mS)
     - the non-quasi-static loss of the fine capacitors and the extraction's
       capacitance, which lowers the start frequency and the tank's Rp
     - pair widened to 160 um per side (40 fingers of 2 um in each half):
       2.68 at ss_hot with gneg 10.73 mS (``signoff sim signoff/lomvco.toml
       gneg --corner ss_hot`` before the CI run)
   * - on the extracted core the bands spanned 4.556 GHz (ff_cold) to
       5.740 GHz (ss_hot), 244 MHz of margin at the bottom and 140 MHz at the
       top
     - the padding was set on the schematic with its wire estimates, before
       the drawn wiring and the merged devices were known
     - padding cut from 3.9 um to 2.9 um a side, the smallest that holds a
       TopVia2 with the layout's 0.94 um enclosure; with the wider pair the
       bands span 4.542 to 5.743 GHz (``signoff sim`` band at ff_cold and
       ss_hot before the CI run). A smaller cap of 2.4 um stopped the layout
       script with no room for its TopVia2
   * - at the crossings (``make crossings``, 160 um pair, 2.9 um padding)
       band_high fell to 5.622 GHz at ff_cold_wcs, 22 MHz of margin, while
       band_low kept 171 MHz at ss_hot_bcs
     - fast MOS with wcs capacitors at -40 C gives the most capacitance with
       the top band's code; the padding spent margin the top needed
     - padding removed from the bank (layout and schematic). With the two
       caps left out of copies of both netlists, band runs gave 5.745 GHz at
       ff_cold_wcs and 4.686 GHz at ss_hot_bcs (``signoff sim`` in scratch
       folders); the README and ``doc/crossings.rst`` give the figures of the
       drawn core without it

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
   * - tailnoise would have found no tail devices on the extracted core
     - it chose them by the schematic's instance path, which the flat
       extraction renumbers
     - chosen from ngspice's expanded listing by their connections, failing
       when none is found (section 3)
   * - the kit's rfmode = 1 card gave 7.5 mS of tank loss in gneg
     - that card adds the gate and substrate networks of an RF layout, which
       the fine capacitors do not have
     - the plain card with the PSP model's non-quasi-static switch on
   * - band probed the bank's gates and plates as xdut.xcore.xbank.on0 and
       found nothing on the extracted core
     - a flat extraction names an inner net by its flattened path,
       xbank_on0
     - band probes xdut.xcore.xbank_on0 and xdut.xcore.xbank_plate_p1 to
       _n7, which the layout labels in the top cell
   * - the bank's plate nets came out of the extraction as plate_p2 in one
       run and xbank_plate_p2 in another
     - netgen cannot tell interchangeable units apart, so the matched name
       follows the order of the match
     - ``make extracted`` renames plate_pN and plate_nN to their schematic
       names and prints how many it renamed
   * - ``make extracted`` failed after the bank changed: signoff extract
       reported the configuration's merged netlist as no extraction of the
       new layout
     - signoff extract holds the ``extracted`` netlist that a configuration
       names to its layout, and that netlist was the one about to be remade
     - the Makefile extracts through a copy of the core's configuration
       without its ``[[cell]]`` entry (``build/extract_core.toml``), and the
       merged netlist is rebuilt when its merge code changes
   * - band at ss_cold and vtune 0.2 V drifted -153 to -246 ppm between its
       two read windows while the gate offsets read about 1 mV
     - the fixed 0.1 V gate lead left the fine gates 36 to 53 mV low
       (4.6 ns to settle) and the off bank plates started 30 to 35 mV above
       ct (28 ns); the right lead moves by corner and tune end, so no single
       value serves
     - a 10 ns run at code 0 for each tune end measures the plate drop and
       the gate offset; every band run starts its off plates from it and
       refines the gate lead code by code (drift -43 to +21 ppm at ss_cold,
       0.2 V, in a ``signoff sim`` of band at ss_cold)
   * - a fitted gate lead from the offset at 6 to 8 ns under-corrected by
       about 10 mV
     - the tank's common mode is still falling before about 4 ns
     - the lead is taken back to t = 0 along the gate's own measured decay
   * - a plain time average of the two gates in a ``meas`` read -0.066 mV
       where the whole-cycle mean is -0.142 mV
     - the window cut the last cycle
     - whole-cycle windows found with ``meas when``
   * - the crossings table refused every crossing's log
     - signoff sim cuts a long figure list and ends it with 'and N more',
       which the parser took for a garbled figure
     - the parser drops that tail and reads the figures before the cut; a
       test holds both the cut list and garbled variants of it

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
       placed by the bank and the fixed capacitance instead, and the range
       holds 104.1 fF or more at every sign-off corner (band)
   * - fine range at the crossings
     - 100 fF
     - 82.0 fF at ff_hot_lv and 98.7 fF at ss_hot_bcs (``make crossings``);
       104.1 fF or more at the sign-off corners
     - the range is smallest where fast MOS or 125 C meet bcs capacitors;
       band_overlap holds there with 128 and 186 MHz. Listed in
       ``signoff/pending``
   * - prescaler sensitivity
     - 200 mV differential peak over 4.3 to 6.2 GHz at every corner
     - 291 mV at 4.5 GHz at tt, 233 mV at ss_hot, 364 mV at ff_cold
       (``make sensitivity`` of commit 5056255); 20 mV near the free-running
       frequency
     - the latches must free-run near 5.5 GHz at ss_hot to reach the top of
       the band, so at the bottom of the band at tt and ff_cold they need a
       large input to be pulled down. The buffer gives 0.414 V or more and
       the chain row holds at every corner and crossing. Listed in
       ``signoff/pending``
   * - chain current at tt
     - 2.5 mA on vdd_div
     - 3.20 mA (power, CI run)
     - the prescaler's hold gain at ss_hot goes with its swing I R, so each
       latch needs 0.8 mA with 845 ohm (section 6.1). Listed in
       ``signoff/pending``
   * - prescaler output swing
     - 0.25 to 0.4 V
     - 0.343 V at ss_hot to 0.546 V at ff_cold (chain, CI run)
     - the swing is set for hold gain at ss_hot and grows with the tails at
       the fast corner; the second divider and the converter take it
   * - core area
     - 30000 um2
     - 30107 um2 (lomvco_core.area_um2, CI run)
     - the start-up kick's latch (seven devices, finding H1) widened the
       tail's logic row
   * - fine capacitor loss
     - 0.15 mS
     - 0.13 to 0.22 mS by the first channel-resistance check; the kit's
       non-quasi-static card adds about 0.03 mS to the whole tank at tt,
       code 7, vtune 1.0 V
     - short channel taken for Q; gneg counts that loss (section 3), and the
       row gm_margin holds with it
   * - tail current
     - 3.4 and 4.6 mA at the worst source-drain voltage
     - 4.26 mA at ss_cold and 4.52 mA at ss_hot with b2 high (gneg)
     - sized for power and swing at tt; gm_margin still holds at both ss
       corners
   * - negative conductance at ss_hot, code 7
     - 11 mS, later 10.5 mS
     - 10.73 mS against 3.92 mS of tank loss (gneg, extracted core, fine
       capacitors' channel loss counted)
     - meets the later 10.5 mS with the pair at 160 um a side; the tank loss
       is under its 4.3 mS budget, so the ratio is 2.74
   * - filter reduction
     - 9 dB
     - 7.8 dB at ff_cold (tailnoise, extracted core)
     - the fine capacitors add common-mode capacitance at vtune 1.0 V, which
       lowers the tap's impedance; the row's 6 dB holds at every corner
   * - supply power
     - 8.2 mW
     - 8.49 mW at tt, code 7 (power)
     - the buffer's ibuf is 200 uA and the tail 4.6 mA at tt; inside 10 mW
   * - phase noise, estimate
     - -117 dBc/Hz for the core floor; later -111.8 dBc/Hz for the sum of
       the terms at code 4
     - core floor -116.6 dBc/Hz, sum -114.2 dBc/Hz at code 4 and
       -112.6 dBc/Hz at code 0 (phasenoise)
     - the core floor takes the noise factor (5.0) from the pair's
       small-signal noise at the balanced operating point, where its gm is
       highest, with a loaded Q of 8.7. The sum meets the later budget. Every
       figure is an estimate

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

The band, tuneport and phasenoise benches drive vtune through 50 ohm in place
of the rig's 10 kohm and start the fine gates 100 mV above vtune; band and
phasenoise read 16 to 20 ns and 14 to 20 ns. Settling is judged by its cause:
band prints, for every point, the offset of each fine gate's mean over the
read window from vtune (the project's row gate_offset holds it at 4 mV) and
the drift between its last two windows. The drift reaches tens of ppm with the
gates within 1 mV of vtune, because the local tuning slope reaches 1.2 GHz/V
at vtune = 0.2 V, so the drift is printed and not judged.

The tailnoise bench reads the noise of the tail's own devices at ct from the
device contributions of ``.noise``. It takes those devices from ngspice's
expanded listing (``listing e``, written by the deck), by their connections:
every PMOS with its source on vdd and its drain on the tap, and every MOS that
touches their gate nets (``lomvco_meas.netlist.tail_devices``). The extracted
core is flat and renumbers its devices, so an instance path does not follow
it. The bench fails when no such device is found, and prints how many it took
in each copy (tail_devices_filter and tail_devices_bare).

The gneg bench is a command bench (``benches/gneg.py``). It writes a copy of
the kit's lv NMOS card with the PSP model's non-quasi-static switch on
(swnqs = 5, five collocation points), wraps it in a subcircuit of its own and
gives it to the fine capacitors' NMOS alone, so that their channel loss is
counted in the tank. The kit's rfmode = 1 card was tried first and not kept:
it adds the gate and substrate networks of the kit's RF layout, which gave
7.5 mS of tank loss for devices that are not drawn that way. The switch adds
about 0.03 mS at tt, code 7, vtune 1.0 V, on the whole tank.

The phasenoise bench prints its estimate by term, each an estimate:

- core_dbc, the core's white floor: Leeson's formula with the pair's drain
  noise from ``.noise`` of a copy of the pair held at the tank's common mode,
  the tank's Rp and Q from the differential AC probe, and the swing of a
  settled transient;
- tune_dbc, the gate resistors' FM term: the noise that the devices of the
  fine cell (chiefly its two gate resistors) put on the mean of the two fine
  gates (a noiseless controlled source), from ``.noise``, times Kvco measured
  from two settled transients 25 mV either side of the read point. The noise of the
  bench's own 50 ohm vtune source is left out and printed as source_dbc;
- tail_flicker_dbc and tail_white_dbc: the tail's noise current into ct at
  1 MHz from ``.noise`` (an AC current input at ct, with the tail's devices
  chosen as in tailnoise, split into the flicker and white parts by ngspice's
  per-device terms), times the pushing measured from two settled transients
  with the reference current 2 % above and below 300 uA;
- pn_1mhz_dbc, the sum of these terms at 1 MHz, and corner_hz, the offset
  where the tail's flicker term (1/f cubed) meets the sum of the 1/f-squared
  terms.

The pushing is a small difference: about 0.5 MHz between the two runs at
code 4 (2.46 MHz/mA over 0.19 mA of tail current), against drifts of about 45 ppm (0.2 MHz) within each run, which both
runs share since they start alike. At code 0 it came out as -0.23 MHz/mA
with the bank's padding in place and +3.37 MHz/mA without it, so there it is
near zero and its sign is not known. The tail term is therefore known to
several dB only at 0.6 V. At the steepest points, where the bench now reads,
the pushing is -16 to -24 MHz/mA and the tail's flicker is the largest term
at every code in the CI run of fea8f44 (datasheet, section 3.3). The code 0 corner of -0.23 MHz/mA fell near 300 Hz, below the first
noise sweep's 1 kHz, which made the corner search fail; the gate and tap
noise runs now start at 1 Hz.

4. Core layout
==============

The core (pair, tail, filter and bank) is drawn by ``layout/lomvco_core.py``
from the kit's PCells, and ``make layout`` writes
``build/gds/lomvco_core.gds``. Every device size sits in the table of
constants at the top of the script, so a change of a unit is one line. The picture
``doc/img/lomvco_core_layout.png`` is drawn from the GDS by
``layout/lomvco_core_png.py`` (``make doc/img/lomvco_core_layout.png``). The
inductor stays outside and lands on p, n and ct at the top edge.

The figures of sections 4.1 and 4.2 come from ``signoff run
signoff/lomvco_core.toml`` in the CI run of fea8f44 that the README names
(SIGNOFF PASS), for the layout with the 160 um pair, no padding and a tap on
the axis of each pair row, with the route resistances printed by ``make
layout`` in the same run. The wiring
of each node was summed from the merged extraction that run simulated
(``build/extracted/lomvco_core_merged.spice``, whose wiring capacitors are
Magic's). Section 4.3 records earlier layouts.

4.1 Floorplan
-------------

The p trunk lies left of the vertical axis and the n trunk right of it, both
on TopMetal2, and the ct strap runs down the axis from the landing to the
filter. The blocks are placed from the top edge down as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Block
     - Drawing
     - Reason
   * - pair
     - two rows, A B over B A, with a dummy and a substrate tap at each end
       and a third tap on the axis between the two devices. Drains rise to Metal3 rails, sources drop past the gate bar to a vss
       rail under the row. The p rails are lifted to TopMetal2 under the p
       trunk only, the n rails under the n trunk, and p and n rails stand
       2 um apart
     - common centroid; drain and source stubs never run side by side, and
       the two lifts are mirror images
   * - bank
     - four rows of two slots, units (4, 2), (5, 1), (6, 3) and (7, empty).
       CP caps lie under the p trunk, CN caps under the n trunk, the switches
       on the axis. plate_n leaves each switch downwards. The bias rppd are
       folded (b = 3, four legs of 47.45 um) under the cap columns of their
       own side, each plate end reaching its plate rail on a Metal4 riser.
       Plate rails never leave the bank
     - bits interleaved about the centre; a short trunk; little wiring on
       the plates, which sets the bank's off capacitance
   * - logic
     - one NMOS row and one PMOS row with the bank inverters and the tail's
       switches, inverters and kick. The b2 gate switch sits in a well of its
       own, tied to gate_b2
     - taps within 20 um of every device (LU.a, LU.b)
   * - tail
     - two rows of 27 units of 12/0.3 um, a dummy at each end, a b2 unit
       after every three main units, ref, ibuf and detector units in the
       middle of the rows
     - the b2 segment matched to the main one along the rows
   * - filter
     - 2 x 2 cmim of 36.5 um on one Metal5 plate, joined on TopMetal2 strips
       4.8 um tall to the ct strap
     - the strips stay below the slit width (Slt.c) and the 5 um of TM2.bR
   * - channel
     - one Metal4 track a net left of the p trunk. Every row rail reaches its
       track on Metal3, gate rails on Metal2
     - any net of any row can reach any other row

Ports are labelled on the landing pads (p, n, ct) and on the channel tracks
(vdd, vss, ibias, en, b2, b1, b0, ibuf). The probed inner nets are labelled
in the top cell with their flattened schematic names, xtail_gate and
xbank_on0 to xbank_on2 on their tracks, xbank_plate_p1 to xbank_plate_p7 and
xbank_plate_n1 to xbank_plate_n7 on their risers. The extraction keeps these
names. Labelled with their plain names, the units of one bit kept the label
(plate_p2) while unit 1 took the schematic's name (xbank_plate_p1), since
netgen cannot tell interchangeable units apart. LVS matched with all of these
labels in place.

4.2 Drawn figures
-----------------

The drawn figures are given in the table below against their budgets. The
route resistance is computed by the script from its own widths, lengths and
cut counts with the sheet and via resistances of the kit's typical ITF file.
The bank figure is the loss-equivalent series resistance of the seven units
spread along the trunk, and the farthest unit alone sees 0.114 ohm. The fine
capacitors attach at the outer end of the landing edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Budget
     - p
     - n
   * - route to the pair
     - 0.05 ohm
     - 0.321 ohm
     - 0.318 ohm
   * - route to the bank
     - 0.05 ohm
     - 0.041 ohm
     - 0.041 ohm
   * - route to the fine capacitors
     - 0.05 ohm
     - 0.019 ohm
     - 0.019 ohm
   * - wiring on the node
     - 120 fF (100 fF beyond the schematic's 20 fF estimate)
     - 100.2 fF
     - 101.8 fF
   * - of which p to n
     - included above
     - 13.9 fF
     - 13.9 fF

Each bank plate carries 27 to 38 fF of wiring, of which 12.6 fF couples it to
the other plate of its unit, mostly inside the switch. The extraction gives
1937 fF of wiring over all nets (lomvco_core.wiring_fF) and a core area of
30107 um2 (lomvco_core.area_um2, budget 30000 um2). The function row on
the extracted core gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - out_pk_v
     - amp_in_v
     - f_ghz
   * - tt
     - 0.483 V
     - 0.995 V
     - 4.912
   * - ss_cold
     - 0.441 V
     - 1.009 V
     - 4.903
   * - ss_hot
     - 0.441 V
     - 0.942 V
     - 4.851
   * - ff_cold
     - 0.508 V
     - 1.024 V
     - 4.962

The route to the pair misses its budget. The far device of each rail sits
across the axis, about 20 um of 2.5 um Metal3 from the lift under its own
trunk, and each Via3 and Via4 counts 9 ohm in the kit's file. A resistance in
series with a device of negative conductance does not add tank loss as it
does in series with a capacitor: with 0.33 ohm put in series with each pair
device of the merged extraction, the gneg ratio at tt rose from 3.307 to
3.333 (``signoff sim`` of the gneg deck in a scratch folder, 140 um pair).
The 0.05 ohm budget is therefore held for the routes that carry the tank's
capacitance, the bank's and the fine capacitors', which meet it, and the
pair's route is printed.

Magic extracts every finger as a device of its own (543 MOS in the core
against 110 in the schematic). Finger by finger, the function bench took 16 to
20 ms a step, against about 2 ms on the schematic in the first circuit's CI
run, and the kit's model counts its per-device fringe capacitance once a
finger: 70 single 2 um fingers gave 171 fF of gate capacitance where the same
device as one instance of 70 fingers gives 116 fF, 47 % more. ``make
extracted`` therefore merges the fingers of each device into the kit's
multi-finger form (``scripts/merge_fingers.py``: same terminals, kind and
length; widths, finger counts and junction areas and perimeters summed) and
keeps every wiring capacitor as Magic gave it. Both configurations simulate
that netlist (``extracted`` in their ``[[cell]]`` entries), which signoff
holds to the schematic. The merged core simulates at 2.3 to 3.4 ms a step
inside the whole VCO.

4.3 Top band with the drawn core
--------------------------------

The top band was checked with a copy of the function deck at code 0 and
vtune 0.2 V at ff_cold (``signoff sim`` in a scratch folder, 10 ns read, not
a row of this configuration, on Magic's finger-by-finger extraction, before
the pair was widened). The table below gives the frequency as each part of
the extraction is added, for an earlier layout whose plate rails ran to the
channel, then for a later layout with 3.9 um padding and without it.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Netlist
     - f at code 0
   * - schematic core, no wire loads
     - 5.997 GHz
   * - earlier layout, devices only (wiring capacitors moved to vdd-vss)
     - 5.910 GHz
   * - earlier layout, devices and the wiring on p and n
     - 5.653 GHz
   * - earlier layout, all wiring
     - 5.457 GHz
   * - later layout, 3.9 um padding
     - 5.540 GHz
   * - later layout without the padding (layout and schematic copies)
     - 5.738 GHz

That layout took the top band under its 5.6 GHz row with the padding in
place, on the finger-by-finger extraction; the merged extraction, the wider
pair and the crossings then led to the bank without padding (section 1.4). Of the 540 MHz lost in the earlier layout, the wiring on p and n took
257 MHz, the rest of the wiring (mostly on the bank plates) 196 MHz, and the
extracted devices 87 MHz.

4.4 Layout failures
-------------------

Each failure met while drawing the core is listed with its cause and the
fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the script stopped with no message and wrote no GDS
     - ``SystemExit`` ends a KLayout script silently, and ``klayout -b``
       skips the autorun macros that load the SG13_dev library
     - errors are printed and exit 1; the script runs under ``klayout -zz``
   * - every tail drain open in LVS
     - rails of nets lifted to the top metals were never drawn
     - each row draws its own rails
   * - NMOS bodies off vss, PMOS wells off vdd
     - the taps had no Via1 to their Metal2 stubs
     - Via1 drawn on every tap
   * - en_n shorted to b0
     - the b2 gate switch was a row of its own at the PMOS row's height, so
       their rails shared levels
     - the switch joined the PMOS row after a 3 um gap for its own well
   * - ct off the bias resistors and one filter cap
     - the TopMetal2 pieces of the filter did not reach each other
     - the ct strap runs the whole height of the filter
   * - first DRC run: pSD.b, Cnt.g, M3.d, M4.d, Slt.c.TM2, TV1.d
     - PMOS 0.6 um apart, gate bars narrower than a contact on single
       fingers, small pads at the tracks, a 76 um TopMetal2 plate on the
       filter, TV1 too near the TopMetal1 edge of a lift
     - 0.8 um in PMOS rows, gate bars at least 0.3 um, pads of 0.15 um2,
       filter strips, TV1 inside both pads
   * - 142 fF of wiring on each tank node in the first cut
     - drain and source stubs of the pair side by side over the fingers
     - sources drop to a rail under the row. TopMetal1 bars along the whole
       pair rail were tried for resistance and gave 30 fF from p to n, so
       lifts stay under their own trunk
   * - 70 fF on each bank plate and 53 fF from plate_p to plate_n in the
       first cut
     - the switch's plate_p and plate_n stubs side by side, and plate tracks
       in the channel
     - plate_n leaves the switch downwards, and plate rails stay in the
       bank: 27 to 38 fF a plate, 12.6 fF across the unit
   * - 140 fF a plate with the resistors folded under the filter
     - plate tracks 250 um long side by side in the channel
     - resistors folded under the cap columns, each with a riser
   * - core area 43400 um2 in the first cut
     - a 193 um column of straight rppd beside the channel, one bank unit a
       row
     - folded rppd, two units a row, a denser channel and narrow gate
       rails: 29161 um2
   * - the inner ends of the pair devices lay 22 um from the nearest
       substrate tie against the 20 um of LU.b, though the kit's deck, as
       signoff runs it, passed
     - the pair rows had taps only at their ends, beyond a dummy and a
       20.7 um device, and the kit's LU.b flags only an N+ Activ shape that
       lies wholly beyond 20 um of a tie
     - a tap on the axis between the two devices of each row. ``make
       layout`` now holds every part of N+ Activ outside NWell within
       20 um of a tie (``lomvco_meas/ties.py``). The worst part is now
       18.4 um from its tie, in the logic row

5. Model
========

``model/lomvco.va`` gives the frequency as the plan's equation, with the tank
capacitance C0 + Cu n + Cf tanh((vtune - V0) / Vs) and L = 1.2 nH, and no
further term. The model bench (``benches/model.py``) fits the five
parameters at each corner to 11 settled transients of the whole VCO on the
extracted core (codes 0, 3, 4 and 7), and compares the compiled model with 6
more transients at other codes and tune voltages (codes 1, 2, 3, 5 and 6).
Each transient is band's, with the fine gates held within 4 mV of vtune.

5.1 Terms tried
---------------

Before the bench was written, scratch ``signoff sim`` runs on the extracted
core swept all eight codes at vtune 0.2, 0.4, 0.6, 0.8 and 1.0 V at tt,
ss_hot and ff_cold (40 points a corner, gate offsets 1.3 mV or less). The
tank capacitance read from those frequencies has the same shape against
vtune at every code, within 0.02 of its span. At tt its span grows from
110.6 fF at code 0 to 117.8 fF at code 7, and the step from code 3 to code 4 is about
8 fF larger at 0.2 V than the other steps, where b2 switches the second tail
segment. Fitted to the bench's fit points, the five-parameter form left a
worst error of 0.39 % (tt), 0.40 % (ss_hot) and 0.37 % (ff_cold) over the
whole sweep. Ten forms with added terms were tried on the same points, from
a capacitance step with b2, a shift of V0 with b2 and a change of Cf with b2
to a term in n squared, Cf growing with n, and combinations. The best, a
capacitance step with b2, lowered the worst error to 0.31, 0.35 and 0.31 %,
by less than 0.1 % at each corner; some others raised it (a shift of V0 with
b2 and Cf growing with n gave up to 0.60 % at ff_cold). Against the row's
1 % the gain does not pay for a sixth parameter fitted from the same 11
points, so the plan's form was kept with no added term.

The fit fails when it leaves an rms error above 0.5 %, half the row, so that
a form that cannot follow the transistors stops the bench before the check.
The first cut held it to 0.2 %, just above the 0.16 to 0.18 % of the three
swept corners, and the first CI run with the model bench failed at ss_cold,
whose fit left 0.207 % (worst check point 0.40 % once fitted). The bound was
set to 0.5 %.

5.2 Planted fault
-----------------

The first cut of the fault changed the layout's unit-to-bit table alone. Its
build failed, since ``signoff extract`` checks LVS before it extracts, and a
fault whose build fails catches nothing. The patch now makes the same slip in
the bank schematic too.

The model's binary weights are the one thing that it holds the bank to. The
fault ``tests/faults/bank_unit_bit.patch`` switches bank unit 3 by b0's line
in place of b1's, in both the bank schematic and the layout, so LVS and
extraction pass. The fit codes 0, 3, 4 and 7 drive
b0 and b1 alike, so the fit is unchanged (the same five parameters to five
digits, scratch run at tt), and the check points move: the error reached
3.51 % at code 1, 0.3 V against 0.18 % without the fault.

5.3 Long records
----------------

``make records RUN=...`` sweeps the compiled model with the parameters that
the model bench fitted in the named run, and writes ``build/records/model/tuning.csv``
(every code from 0.2 to 1.0 V at each corner, with Kvco) and
``doc/records/band_select.rst`` (the code for each 50 MHz from 4.8 to
5.6 GHz). These are model figures. Kvco along the curve peaks near 0.35 V
at code 0, at about twice its mean over the tune range (-1248 MHz/V at tt
against a mean of -596 MHz/V).

6. Divider chain
================

The chain's leaves were sized in scratch runs of each leaf, or of the
prescaler driving the second divider, at the four sign-off corners, outside
the repository, with the buffer replaced by a sine behind 300 ohm and each
output loaded with its next stage and an estimated wire. Figures of the
whole circuit come from ``signoff sim`` of the chain bench in scratch
folders, or from the CI run that the README quotes, where a row says so.

6.1 Prescaler and second divider
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the first latches (6 and 8 um pairs, 600 ohm) settled to the balanced
       state at tt
     - latch gain gm R near 1: gm/Id is only 7 to 10 /V at 20 to 40 uA/um
     - more swing and wider hold pairs
   * - the second divider, DC-coupled from the prescaler, never steered its
       tail
     - at the prescaler's common mode (vdd_div - 0.19 V) both clock devices
       sat on in triode
     - both CML stages take their clock through cmim with the clock gates
       biased from an rppd divider of vdd_div; this also holds with vdd_div
       0.1 V from vdd, where a DC-coupled clock pair ran into triode
   * - tails 13 % low
     - the reference diode sat at 0.35 to 0.43 V against 0.15 to 0.2 V on the
       tails, and DIBL took the difference
     - an rppd in series with the reference diode brings its drain to the
       tails' voltage
   * - a clock bias of vdd_div less a mirrored current times a resistor left
       the tails 0.04 to 0.07 V at the ss corners (0.6 to 0.7 mA of 1 mA)
     - the bias fell with the current it set
     - clock bias from a plain divider of vdd_div
   * - the prescaler failed at 6.2 GHz at ss_cold and ss_hot, and in the
       whole circuit at code 0 at tt (``signoff sim`` of chain); the free
       running frequency was 4.6 GHz, input equivalent, at the ss corners
     - each output carried about 72 fF at ss_hot (wire 11, second divider
       12, own hold pair 30, next latch 13 fF); 16 um hold pairs loaded
       their own outputs, and a 30 fF estimate for the SerDes clock input on
       I and Q stopped the prescaler at tt
     - hold pair 12 um; second divider's clock cmim 54 fF (input 11 fF) and
       its latches at 0.2 mA with 1.8 kohm; prescaler clock cmim 144 fF and
       clock bias 0.82 vdd_div; I and Q specified into 10 fF each. More
       current (0.6 mA a latch with 630 ohm) or 10 um pairs bought nothing
       because the wire and the next stage dominate
   * - in the whole circuit at ss_hot, after the fix above, the second
       divider sat balanced under 0.18 V of I (code 7) and the prescaler died
       at code 0 (``signoff sim`` of chain at ss_hot)
     - the chain's bias diode (8 um at L = 1 um) needed 0.91 V of VSG at
       ss_hot, so each stage got 38.5 uA of its 50 uA; and the hold gain at
       the balanced clock goes with the swing I R, so more current at lower
       R (14 and 16 times the reference at 560 and 500 ohm) bought nothing
     - bias diode 32 um with 16 um outputs; prescaler tails 16 times the
       reference (0.8 mA a latch) with 845 ohm and 10 um pairs; second
       divider 2.37 kohm with a 12 um hold pair (0 errors at the four corners
       in ``signoff sim`` of chain; 2.98 mA on vdd_div at tt before the bias
       fix)
   * - a second divider at 2.4 kohm with an 8 um hold pair free-ran near
       1.4 GHz and did not lock at 2.2 GHz from 0.12 V; 0.15 mA at 3.2 kohm
       missed 12 of 18 cycles at 3.0 GHz
     - too little hold gain in the first, too slow in the second
     - 12 um hold pair at 0.2 mA and 2.37 kohm
   * - a prescaler without a tail, clock sources at vss: 0.026 V swing from
       0.2 V at ss_hot, 6.2 GHz
     - the clock devices only modulate their own current instead of
       steering it between track and hold
     - kept the tail
   * - a clock pair of 2 or 3 um in the second divider lost lock at ss_hot
     - too small to steer the tail from 0.17 V of prescaler swing
     - 4 um
   * - in simulation a latch held its balanced operating point forever
     - the circuit is symmetric, and nothing breaks the tie without
       mismatch or noise
     - the benches start the latch outputs tipped (``.ic`` in the rigs)
   * - an unbiased dummy on Q would load it about 4 fF less than the second
       divider loads I
     - a CML input's capacitance falls with its tail off
     - Q drives a running copy of the second divider; the VCO benches lump
       both as 11.5 fF

6.2 Converter and CMOS divider
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - AC-coupled self-biased inverters gave no output at ss_cold
     - their self-bias current there is about 2 uA per 1/2 um inverter,
       twelve times less than at tt, so each stage had a gain of 0.2 to 0.5
     - a current-biased NMOS pair, DC-coupled, with diode loads mirrored
       into a push-pull stage and two inverters
   * - the push-pull stage with a 1:1 NMOS mirror gave 58 to 64 % duty at
       ss_cold
     - the extra mirror hop delays the falling edge by about 50 ps
     - mirror ratio 2.5 to 2.25 (a steep optimum: 2.4 um gave 56 %, 2.6 um
       50 %, 3.4 um stopped the output)
   * - a scratch pulse source of 1/1.55 GHz stopped with 'timestep too small'
     - an unrounded period put an edge end between time points
     - periods rounded to whole picoseconds

6.3 Chain benches
-----------------

The transient benches of the VCO (band, startup, imbalance, function,
model, codestep) load the buffer with the real prescaler, its bias mirror and
its I and Q wire, with the second divider's running input on I and Q lumped
as 11.5 fF (``benches/lib/prescaler_load.spice``). power and chain run the
whole circuit (``benches/lib/rig_clk.spice``). gneg, tailnoise, phasenoise
and tuneport keep the lumped divider input (``benches/lib/rig_linear.spice``)
because their AC and noise analyses linearise at the operating point, where
a CML latch sits balanced and stands for no state of its clocked load.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the chain's current with en low read -0.99 uA, a current into vdd_div
     - the rig's ``.ic`` tips the latch outputs at the operating point, and
       the first nanoseconds of the run relax them through their loads
     - power reads the disabled current over 30 to 40 ns (0.22 uA in a
       scratch run at tt)
   * - the whole circuit's operating point failed at ss_cold (gmin and
       source stepping both gave up)
     - the CMOS divider's dynamic nodes have no DC path while its clock holds
     - ``.option rshunt=1e12`` in ``rig_clk.spice``, about 1 pA a node
   * - an ``.ic`` on xdut.xdiv.outi_p was refused as a syntax error
     - a port of lomvco_clk is the outer net, so the inner name does not exist
     - the rig sets the outer nets outi_p and outi_n
   * - the core's own sign-off failed its function deck once the deck loaded
     the prescaler (CI run of 1e05008)
     - that configuration lists only the core, and its locked corners set no
       vdd_div
     - it includes the prescaler's netlist and a one-line file that sets
       vdd_div to vdd
   * - the sensitivity record first showed no division at most points
     - the prescaler started at its balanced operating point, as in the
       benches before their tip
     - the sensitivity deck starts the latch tipped too

7. Calibration search
=====================

The search (``rtl/lomvco_cal.sv``) takes the band whose count at the
calibration voltage lies nearest the target. Three successive-approximation
windows (code 4, then 2 or 6, then an odd code) bracket the target between
two adjacent codes, and the count of each side is kept as the search goes, so
the nearer one is known without a fourth window. Only when every count falls
below the target is code 0 still unmeasured, and a fourth window reads it.
The most-margin pick at a fixed voltage was not taken, because no voltage
from 0.38 to 0.48 V serves every corner (design review, finding D1). The
nearest pick keeps 74.0 MHz or more of spare over the targets of the row at
every corner in the CI run of fea8f44 (least at ff_cold), against the row's
50 MHz, and falls short of the band with the most spare by up to 84.0 MHz
(ss_cold).

On error the code goes back to the one that was set before the search, and
done rises with error, so a controller that waits for done never hangs.
The window counter clears on the first clk_div edge of each window rather
than when the window closes, so a clk_div that stops between searches
cannot leave its last count to be read (finding D3).

In the model bench the search runs as a Verilator model through d_cosim,
behind a wrapper (``benches/cal/lomvco_cal_cosim.v``) with one input and one
output vector, because ngspice's vlnggen script may reorder the ports of the
top module.

7.1 Timing of the crossings
---------------------------

The constraints (``flow/lomvco_cal.sdc``) keep the count bus timed by a max
delay of one clk_ref period from the counter's flops, and false paths only
into the first flop of each synchronizer and into the clk_div reset
synchronizer. With every exception taken out, a scratch run of the flow
failed setup by 0.78 ns and 5.6 ns on the two crossings, as finding D6
expects. Both clocks are timed on the flow's one nominal extraction
(``6_final.spef``) at the slow and fast libraries. The flow repairs with
setup and hold margins of 0.3 and 0.15 ns, which left 0.128 ns of setup
slack at the slow library and 0.163 ns of hold slack at the fast one in the
CI run of fea8f44. With 0.1 ns for each, a scratch run of the flow left 0.102
and 0.100 ns. The tightest path is the carry chain of the 12-bit
counter at 2.5 ns, at the slow library.

7.2 Failures
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - a failed Verilator build left the old library in place with exit 0
     - vlnggen returns 0 when Verilator fails
     - make removes the library first and fails when no new one appears
   * - Icarus refused the first reset testbench
     - it has no unpacked array parameters, and ``before`` is a reserved
       word of SystemVerilog
     - the band table became a function, the variable was renamed
