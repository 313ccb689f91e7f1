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
     - ``make codesteps`` (steps 3 to 4 and 4 to 3 at ss_hot, extracted
       core, outside CI), recorded in ``doc/records/codesteps.rst`` and the
       datasheet. The record shows a deeper dip than the finding expected
       (about 60 % for 3 ns), and the slow gate edge of units 4 to 7 (one
       inverter size for every bit) as a second cause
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
     - ``signoff/lomvco.toml`` lists ``lomvco_core`` with its layout and its
       extraction in place of the pair, tail, filter and bank, so every row
       runs on the extracted core; ``signoff/lomvco_core.toml`` runs drc, lvs,
       pex and the row function on the core alone

3. Review of the first circuit
==============================

The first circuit (all six leaves on transistors, every locked row met on the
schematic) was read as netlists and waveforms and run outside CI, with an
independent phase-noise estimate by the impulse sensitivity function. The
findings and the changed budgets of the tune port and the phase noise are
listed below, C1 to C7 for the circuit and V1 to V7 for the second reading of
the changed budgets. Each row gives the failing case, the severity, the fix or
the reason for none, and the test or run that covers it. Figures after a fix
come from the runs that the README's table names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - tt, code 4, vtune 0.6 V: about 20 kohm of rppd on each fine gate gave
       an FM term near -106 dBc/Hz at 1 MHz and a tune port pole near 2.8 MHz
     - serious
     - gate resistors of about 1.8 kohm (rppd 2 um x 13.6 um), coupling cmim
       32 um x 32 um and NMOS 254 um for a coupling ratio near 0.68, so that
       the load stays under 0.15 mS; bands re-centred on the extracted core
       by the bank's padding, which in the end was removed
     - bench tuneport (50 mV step at 0.6 V, vtune from 50 ohm) with the
       project's rows tune_tau (16 ns), tune_load (0.15 mS) and tune_fm
       (-116 dBc/Hz at tt); band prints Kvco at every code, row fine_range
       (100 fF) and band_overlap at every corner
   * - C2
     - the 0.6 pC start moves the tank's common mode by about 80 mV, and the
       gates re-biased with a 60 to 80 ns time constant, so the 10 ns reads
       were about 0.4 % high at code 4, tt
     - serious
     - band drives vtune through 50 ohm, starts the fine gates 100 mV above
       vtune (the start's common-mode drop takes most of it away) and reads
       16 to 20 ns; the buffer inputs and off plates start at their operating
       point
     - band prints each gate's offset and the drift between 12 to 16 ns and
       16 to 20 ns for every point; the project's row gate_offset holds the
       offset at 4 mV at every corner. The model bench runs its fit and check
       transients the same way and stops when a gate sits more than 4 mV from
       vtune (row model, CI run of c94c8f9)
   * - C3
     - the estimate took the pair's device 1/f corner (11.8 MHz) and left out
       the tail flicker through pushing and the tune resistors
     - serious
     - phasenoise sums the core floor (Leeson from .noise and tank Q), the
       tune resistors' FM term (.noise of the mean of the two gates times
       Kvco; the noise of the bench's 50 ohm vtune source is left out of
       the term and the sum, and printed apart as source_dbc), the tail flicker (its current at
       1 MHz from .noise times the pushing from settled runs at the tail
       current plus and minus 2 %) and the tail's white noise the same way;
       the corner is where the tail term meets the 1/f-squared sum
     - phasenoise prints every term at codes 4 and 0 (stretch rows
       phase_noise and flicker_corner); ``tests/test_leeson.py`` holds the
       sums and the corner to known answers
   * - C4
     - tailnoise chose the tail's devices by their schematic path, which the
       flat extracted core renames
     - serious
     - the tail's devices are chosen from ngspice's expanded listing by their
       connections (PMOS with source on vdd and drain on the tap, with every
       MOS that touches their gate nets); the bench fails when none is found
     - tailnoise on the extracted core at every corner (row tail_filter);
       ``tests/test_netlist.py`` runs the selection on a small listing
   * - C5
     - the kit's quasi-static MOS model gave the fine capacitors no channel
       loss
     - serious
     - gneg runs the fine capacitors' NMOS on a copy of the kit's card with
       its non-quasi-static switch on (swnqs = 5), in that bench only, said so
       in the deck; the pair widened from 140 um to 160 um a side to keep the
       plan's 10.5 mS at ss_hot, code 7, on the extracted core
     - gneg at every corner (row gm_margin); ``tests/test_deck.py`` holds the
       card edit
   * - C6
     - vtune at a rail put the fine gates over 1.5 V
     - minor
     - device_stress is held over the tune range of 0.2 to 1.0 V; the rail
       case is printed for the datasheet's absolute maximum of vtune
     - band prints gate_peak_vdd_v (codes 0, 4 and 6 at vtune = vdd), row
       device_stress at every corner
   * - C7
     - the top band's 417 MHz of schematic margin is about the capacitance
       that the drawn wiring adds
     - minor
     - wiring on p and n budgeted at 100 fF a node beyond the schematic's
       20 fF estimate, and the bands re-centred on the extracted core and its
       crossings by removing the bank's padding
     - band_high and band_low on the extracted core at every corner; the
       wiring of each node is given in the design notes (section 4.2), the
       whole core's as lomvco_core.wiring_fF
   * - V1
     - 0.68 of the single-ended swing reaches the gate, so vtune at 1.2 V
       gives 1.55 V at tt and about 1.7 V at ff_cold
     - serious
     - as C6
     - band at vtune = vdd (gate_peak_vdd_v)
   * - V2
     - a Kvco of 450 MHz/V conflicts with the 100 fF fine range, and 16 ns
       alone does not set the noise term
     - minor
     - Kvco is not budgeted; the resistors are sized from their noise term at
       the slope measured at 0.6 V from points 50 mV apart, and the time
       constant is fitted to the settling
     - tuneport (kvco_mhz_per_v, tau_ns, fm_dbc)
   * - V3
     - the terms of the budget did not sum to its total, and code 0 is worse
     - minor
     - the budget sums to -111.8 dBc/Hz at code 4; code 0 is printed as well
     - phasenoise (pn_1mhz_dbc, pn_1mhz_c0_dbc)
   * - V4
     - a drift check passes unsettled runs
     - minor
     - settling is judged by the gate's mean against vtune
     - as C2
   * - V5
     - pushing read from short runs sits in the wrong regime, and adding the
       two gates at Kvco/2 halves their common noise
     - minor
     - pushing from settled runs read in the same window; the FM term from the
       noise of the mean of the two gates at the full Kvco
     - phasenoise (push_mhz_per_ma, tune_dbc); tuneport (fm_dbc)
   * - V6
     - a capacitance-only extraction hides the tank route's resistance
     - minor
     - the layout script computes the route resistance of p and n from its
       drawn widths, lengths and cuts. The bank's and the fine capacitors'
       routes meet 0.05 ohm; the pair's route is 0.33 ohm, and in series with
       a device of negative conductance it adds no loss (a run with 0.33 ohm
       in series with each pair device raised gm_margin, design notes section
       4.2), so the budget is kept for the routes that carry tank loss
     - ``make layout`` prints route_p_ohm and route_n_ohm by branch
   * - V7
     - the CI time was quoted at low step counts
     - minor
     - every transient bench prints its steps and time a step
     - ``.ci/run`` prints its time, recorded in the README

4. Review of the drawn core and the model
=========================================

The release with the drawn core, the model and the datasheet was run from a
clean clone and its benches read against the rows they serve, with runs of
the reader's own at the points in question. The table lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - tt, code 0, vtune 0.35 V: the settled Kvco is -1.08 to -1.12 GHz/V
       against -540 MHz/V at 0.6 V, where the estimate was read, so the
       worst point sums to about -109 dBc/Hz; Kvco and pushing were read
       before the fine gates settle, and the tail's white noise near twice
       the oscillation frequency was left out
     - serious (stretch rows)
     - phasenoise finds the steepest Kvco at codes 0, 4 and 7, reads every
       term there from settled runs, adds the tail's noise folded down from
       twice the oscillation frequency, and prints the worst point
     - phasenoise at tt (pn_1mhz_dbc with its code and vtune, stretch rows
       phase_noise and flicker_corner)
   * - E2
     - band at ss_cold and vtune 0.2 V drifts -153 to -246 ppm between its
       read windows while gate_offset passes
     - minor
     - the fine gates and the off bank plates start from a settled charge
       that a short run at code 0 measures for each tune end (design notes,
       section 1.5)
     - band prints the drift at every point
   * - E3
     - the model's Kvco is 11 to 16 % steeper than the transistors' near
       the steepest point and 5 to 13 % flatter at 0.6 V, code 4
     - minor
     - the datasheet says so beside every model Kvco; a model form that
       follows Kvco comes with the flatter tune curve
     - datasheet, section on the model
   * - E4
     - the README's CI time came from one machine and read as a fixed figure
     - minor
     - the README names the machine and its cores beside every CI time
     - README, results
   * - H1
     - ibias open, en high, ff_cold: the start-up loop ran in 15 to 40 ns
       bursts of 0.54 to 2.70 mA
     - serious
     - the kick latches off once the detector trips and re-arms only while
       en is low, so it fires once per enable
     - startup runs a third case with ibias open at every corner (row
       open_reference, open_mean_ma printed)

5. Review of the divider chain and calibration plan
===================================================

The plan's sections on the divider chain and the calibration search were
read by one reviewer with no part in them. The chain's findings were covered
when the chain was built, and D1 to D6 now by the calibration search, its
bench around the model, its Icarus testbench and its flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - ss_cold, target 5.60 GHz: at 0.42 V code 1 is nearer the target than
       code 0 but keeps 129 MHz of margin against 213 MHz
     - serious
     - the search's row counts targets held with less than 50 MHz to spare;
       the shortfall against the best band is printed
     - cal_search at every corner (model bench, after each corner's fit);
       worst_spare_mhz and shortfall_mhz printed beside it
   * - D2
     - en high with a dead tank: the prescaler runs free and every window
       counts alike, so the search ends without error
     - serious
     - error when the first two windows differ by fewer than 12 counts
     - calreset: a clk_div that does not follow the code must raise error
       with the code kept (row cal_error, every case)
   * - D3
     - a stopped clk_div leaves an old count to be read
     - serious
     - the counter clears on the synchronized enable; an acknowledge must
       return within 8 clk_ref cycles. In the chain, en low holds clk_div low
       and turns every tail off
     - chain_off and chain_clk_off (power, every corner); calreset stops
       clk_div before a search, in its first and in its third window, and
       then runs an ordinary search that must end on the nearest band (rows
       cal_error and cal_pick)
   * - D4
     - a search bench fed from committed parameters would go stale
     - serious
     - the search runs inside the model bench after each corner's fit
     - cal_search at every corner, on the parameters that the same run of
       the model bench has just fitted
   * - D5
     - CI time: the chain and its fault add 100 to 150 s
     - minor
     - the chain's fault is aimed at chain_tt, one run; the logic's fault at
       the reset test
     - ``.ci/run`` time in the README
   * - D6
     - a false path over the count bus overrides its max delay
     - minor
     - max delay alone on the count bus, false paths into the first
       synchronizer flops, and a reset synchronizer in each domain
     - cal_slack_slow and cal_slack_fast (calflow, the routed layout read one
       corner at a time with a 5% derate)
   * - D7
     - the VCO and chain together draw about 11.5 mW at tt against the
       specification's 10 mW, which was written for the VCO
     - minor
     - the power row stays on vdd; power prints chain_mw and total_mw, and
       the datasheet states the row's scope
     - power (row power on vdd; stretch row total_power of the project's
       own)
