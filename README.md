# lomvco

lomvco is a 4.8 to 5.6 GHz LC voltage-controlled oscillator, a hard macro on IHP SG13G2 for the clock of a chip-to-chip SerDes. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 125 C). An NMOS cross-coupled pair restores the loss of a 1.2 nH center-tapped tank, a PMOS current source feeds the center tap, and an 8 pF MIM capacitor at that node shorts the tail's noise at twice the oscillation frequency so that it is not upconverted into phase noise. A 3-bit MIM bank selects one of eight bands, two MOS capacitors tune within a band from `vtune`, and an AC-coupled CML buffer drives the divider input. A divider chain on its own supply brings the VCO's output down to quadrature clocks at f/2 and a CMOS clock, clk_div, at f/16, and a band-select calibration search in SystemVerilog counts clk_div against a reference clock and picks the band code for a wanted frequency.

This release draws the core. The pair, tail, filter and bank are laid out in KLayout's Python from the kit's PCells (`layout/lomvco_core.py`) and extracted, and every row of the specification runs on that extraction in the same CI run. The fine capacitors and the buffer stay schematic, as the specification allows, and are judged in the configuration of kind models (`signoff/lomvco.toml`). A Verilog-A model (`model/lomvco.va`) maps band code and vtune to frequency; its parameters are fitted at each corner in the same run, from transistor runs of the extracted core, and it makes the records too long for CI. The calibration search (`rtl/lomvco_cal.sv`) runs around that model at every corner in the same run, passes a reset test in Icarus, and is hardened by the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

```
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
```

The core is the pair, tail, filter and bank (`spice/lomvco_core.spice`), drawn and extracted. The VCO (`spice/lomvco.spice`) adds the fine capacitors, the buffer and the inductor model (`spice/lomvco_ind.spice`: two 0.375 nH halves with k = 0.6 and 1.885 ohm each, Q = 10 at 5 GHz), with its own estimated wire loads. The divider chain (`spice/lomvco_div.spice`) runs from its own supply vdd_div and divides the buffer's output by 2 into I and Q, and on to clk_div at one sixteenth of the VCO frequency. The whole circuit is `spice/lomvco_clk.spice`. The calibration search (`rtl/lomvco_cal.sv`) counts clk_div over 256 cycles of clk_ref in each of three successive-approximation windows, and a fourth when needed, and takes the band whose count lies nearest the target; it is a separate block in standard cells, routed by the stock OpenROAD flow (`flow/`).

## 2. Results

The table below gives the worst figure of each row of the specification over the corners that the row names (tt, ss_cold, ss_hot, ff_cold; 30 mismatch samples at tt for imbalance). Every figure comes from the run `signoff run signoff/lomvco.toml` made by `.ci/run` in a fresh clone of commit fea8f44, with an empty HOME, on 2026-12-25 (the CI run of fea8f44; verdict SIGNOFF PASS on both configurations). The model row compares the Verilog-A model, fitted in the same run, with the extracted core. In that run the core is the extracted layout (Magic's extraction with each device's fingers merged, `make extracted`), and the fine capacitors, buffer, inductor and divider chain are schematic; signoff labels such rows "met on the schematic", since those cells have no layout. The Source column says so as "extracted core". The chain rows run the whole circuit, lomvco_clk, on transistors.

| Row            | Limit             | Worst        | Corner       | Source         |
|----------------|-------------------|--------------|--------------|----------------|
| band_low       | 4.8 GHz or less   | 4.607 GHz    | ff_cold      | extracted core |
| band_high      | 5.6 GHz or more   | 5.896 GHz    | ss_hot       | extracted core |
| band_overlap   | 30 MHz or more    | 161 MHz      | ss_hot       | extracted core |
| startup        | 100 ns or less    | 8.2 ns       | ss_hot       | extracted core |
| settle         | 2 % or less       | 0.028 %      | ss_hot       | extracted core |
| amplitude      | 0.4 to 1.3 V      | 0.806 to 1.068 V | ss_hot, ff_cold | extracted core |
| gm_margin      | 2.5 or more       | 2.74         | ss_hot       | extracted core |
| tail_filter    | 6 dB or more      | 7.8 dB       | ff_cold      | extracted core |
| imbalance      | 3 % or less       | 1.43 %       | tt sample 30 | extracted core |
| power          | 10 mW or less, on vdd | 8.49 mW  | tt           | extracted core |
| function_tt    | 0.3 V or more     | 0.483 V      | tt           | extracted core |
| function       | 0.3 V or more     | 0.441 V      | ss_hot       | extracted core |
| chain_tt       | 0 errors, tt      | 0            | tt           | extracted core, whole circuit |
| chain          | 0 errors          | 0            | every corner | extracted core, whole circuit |
| model          | 1 % or less       | 0.398 %      | ss_cold      | model against extracted core |
| cal_search     | 0 targets with under 50 MHz to spare | 0 (least spare 74.0 MHz) | every corner (ff_cold) | model |
| cal_reset      | 0 unknown outputs | 0            | Icarus       | RTL in Icarus |
| cal_route      | 0 violations      | 0            | routed layout | routed layout |
| cal_slack_slow | 0 ns or more      | 0.128 ns     | 1.08 V, 125 C, 5 % derate | routed layout |
| cal_slack_fast | 0 ns or more      | 0.163 ns     | 1.32 V, -40 C, 5 % derate | routed layout |
| phase_noise    | -110 dBc/Hz (stretch) | -105.0 dBc/Hz, estimate, missed | tt, code 0, vtune 0.235 V | extracted core |
| flicker_corner | 1 MHz (stretch)   | 861 kHz, estimate | tt, at the phase_noise point | extracted core |
| core_area      | reported          | 30107 um2    | bounding box | layout         |

The power row is the specification's, written for the VCO, and is judged on vdd alone. The chain draws 3.84 mW more on vdd_div at tt (power, same run), 12.3 mW in all, which misses the project's own 10 mW aim for both together (stretch row total_power, listed in `signoff/pending`).

The project adds rows of its own, from the same run. The tune port's rows hold the budgets of the gate bias (design review, finding C1), gate_offset holds the settling of every band run (finding C2), open_reference holds the start-up kick with ibias open (finding H1), the chain's rows hold its behaviour with en low and the quadrature of I and Q, and cal_error and cal_pick hold the calibration search's error cases (findings D2 and D3) and its picks in an Icarus testbench around a behavioural clk_div.

| Row            | Limit              | Worst        | Corner  | Source         |
|----------------|--------------------|--------------|---------|----------------|
| device_stress  | 1.5 V or less      | 1.33 V       | ff_cold | extracted core |
| start_phase    | 0.9 or more        | 0.9995       | ff_cold | extracted core |
| open_reference | 0.2 mA or less peak to peak | 0.035 mA | ss_hot | extracted core |
| gate_offset    | 4 mV or less       | 0.39 mV      | tt      | extracted core |
| fine_range     | 100 fF or more     | 104.2 fF     | ff_cold | extracted core |
| tune_tau       | 16 ns or less      | 5.2 ns       | ss_hot  | extracted core |
| tune_load      | 0.15 mS or less    | 0.134 mS     | ss_cold | extracted core |
| tune_fm        | -116 dBc/Hz or less, tt | -118.8 dBc/Hz, estimate | tt | extracted core |
| chain_off      | 10 uA or less      | 3.09 uA      | ss_hot  | whole circuit  |
| chain_clk_off  | 0.1 V or less      | 0.9 uV       | ss_hot  | whole circuit  |
| quadrature     | -3 to 3 degrees    | -1.22 to 1.76 degrees | tt samples 17 and 9 | extracted core, prescaler |
| total_power    | 10 mW (stretch)    | 12.3 mW, missed | tt   | whole circuit  |
| cal_error      | 0 missed           | 0 of 5 error cases | Icarus | RTL in Icarus |
| cal_pick       | 0 missed           | 0 of 7 searches | Icarus  | RTL in Icarus |

In the chain bench (same run) the buffer gives the prescaler 0.414 V differential peak or more (ss_cold), the prescaler's I swings 0.34 V or more single-ended and the second divider 0.35 V or more (ss_hot and ss_cold), clk_div's duty lies between 51.4 and 54.6 %, and the chain draws 2.46 to 3.80 mA on vdd_div (3.23 mA at tt). Kvco at the two tune ends (band, same run) runs from -597 MHz/V at code 0 to -350 MHz/V at code 7 at tt; band prints it at every code and corner. With vtune held at vdd the fine gates peak at 1.63 V at ff_cold (gate_peak_vdd_v), above the 1.5 V of device_stress, which holds over the 0.2 to 1.0 V tune range.

The phase-noise estimate is a sum of terms, each an estimate from `.noise` and settled transients (phasenoise at tt, same run; design notes, section 3). It is read where Kvco is steepest at codes 0, 4 and 7, found by a vtune ramp read against the fine gates' mean, and the worst of the three sums is the row's figure. The tail's white noise near twice the carrier, folded down through the center tap's second-harmonic sensitivity, is counted as its own term.

| Term at 1 MHz                  | Code 0, 0.235 V | Code 4, 0.227 V | Code 7, 0.286 V |
|--------------------------------|-----------------|-----------------|-----------------|
| core white floor (Leeson)      | -114.4 dBc/Hz   | -115.9 dBc/Hz   | -116.7 dBc/Hz   |
| tune resistors' FM             | -109.6 dBc/Hz   | -113.4 dBc/Hz   | -115.1 dBc/Hz   |
| tail flicker by pushing        | -108.4 dBc/Hz   | -108.6 dBc/Hz   | -109.5 dBc/Hz   |
| tail white by pushing          | -116.6 dBc/Hz   | -116.8 dBc/Hz   | -117.6 dBc/Hz   |
| tail white folded from 2 f0    | -133.9 dBc/Hz   | -134.4 dBc/Hz   | -136.2 dBc/Hz   |
| sum                            | -105.0 dBc/Hz   | -106.4 dBc/Hz   | -107.4 dBc/Hz   |
| 1/f-cubed corner               | 861 kHz         | 1.49 MHz        | 1.63 MHz        |
| Kvco, settled                  | -1216 MHz/V     | -782 MHz/V      | -643 MHz/V      |
| pushing by tail current        | -23.6 MHz/mA    | -17.5 MHz/mA    | -15.9 MHz/mA    |

The worst point misses the stretch row's -110 dBc/Hz, and stands in `signoff/pending`. At the steepest point the pushing is about ten times that at 0.6 V (-2.5 MHz/mA at code 4), so the tail's flicker leads the sum with the tune resistors' FM; the flatter tune curve of the plan's next step is the design's answer. The noise of the bench's own 50 ohm vtune source (-122.1 dBc/Hz at code 0) is left out of the sum.

The calibration search runs inside the model bench, after each corner's fit, as a Verilator model in ngspice through d_cosim around the Verilog-A model with the parameters just fitted (clk_div from the model's frequency over 16, clk_ref at 100 MHz, vtune held at 0.42 V). Over targets every 20 MHz from 4.8 to 5.6 GHz the picked band keeps at least 95.2, 85.8, 81.1 and 74.0 MHz to spare at tt, ss_cold, ss_hot and ff_cold, and falls short of the band with the most spare by 10.9, 84.0, 0 and 39.5 MHz (printed, ungated; design review, finding D1). A search takes 8.76 us, or 11.67 us when it needs a fourth window. `make calibration` records the search every 10 MHz from 4.7 to 5.8 GHz at every corner on the same run's parameters (`doc/records/calibration.rst`). Routed by the stock flow, the search holds 1236 cells (80 flip-flops) with 15923 um2 of cell area on a die of 233.5 um square; its worst slacks are 0.128 ns (setup, slow library) and 0.163 ns (hold, fast library), and the flow took 8.8 minutes on two threads (calflow, same run).

The drawn core, from `signoff run signoff/lomvco_core.toml` in the same CI run (SIGNOFF PASS: drc, lvs, pex, the row function on the extracted core at the four corners, and the planted layout fault caught), has an area of 30107 um2, 0.4 % over the plan's 30000 um2 since the start-up kick gained its latch. `make layout` prints the route resistance of p and n by branch: 0.041 ohm to the bank and 0.019 ohm to the fine capacitors, inside 0.05 ohm, and 0.321 ohm to the pair, which misses it and stands in `signoff/pending` with its reason. It also holds every part of N+ Activ outside NWell within the 20 um of LU.b of a substrate tie (`lomvco_meas/ties.py`; the farthest part of the drawn layout is 18.4 um from its tie, `make layout` in the CI run of fea8f44), which the kit's deck as signoff runs it judges only shape by shape.

![Core layout](doc/img/lomvco_core_layout.png)

The picture is drawn from the GDS that `make layout` builds, by `layout/lomvco_core_png.py`: the pair at the top, the bank below it, the tail's switches and logic, the tail array and the 8 pF filter at the bottom.

The crossings of the specification's ranges outside the sign-off corners (slow and cold at 1.32 V, fast and hot at 1.08 V, passives against transistors, and vdd_div 0.1 V above vdd at ss_hot and below it at ff_cold) are run by `make crossings`, outside CI, on the netlists of commit 5056255; `doc/crossings.rst` holds its table and names its run. Every row of the specification holds there, the chain among them with no error at any of the six (worst band_low 4.697 GHz at ss_hot_bcs, worst band_high 5.768 GHz at ff_cold_wcs, least overlap 128.6 MHz at ff_hot_lv). The project's fine_range misses at ff_hot_lv (82.1 fF) and ss_hot_bcs (98.7 fF), and chain_off at ff_hot_lv (34.0 uA, leakage at fast and hot); both stand in `signoff/pending`. Two entries of that run read "not measured" (chain_off at ss_cold_hv, 0.004 uA, and gate_offset at ss_hot_bcs, 0.12 mV): the sign-off tool took those small figures for a missing unit prefix, and the configuration has since declared them as printed. power, a row of tt alone, reads 10.28 mW at ff_cold_wcs.

The CI run of fea8f44 took 2955 s of wall time for the whole of `.ci/run` on the 8 cores of the machine where this release was built (a developer machine of the project's `chip` kind, 2026-12-25): 2126 s in the rows of `signoff/lomvco.toml`, 742 s in its four planted faults and under a minute for `signoff/lomvco_core.toml`. The time is a rough figure: on the same kind of machine the CI run of 372a5d0 took 1394 s the day before, with 940 s in the rows, and the chain bench's steps took about twice as long in this run as the 3.6 to 4.9 ms of that one (design review, finding E4). The band runs, the model bench and phasenoise (214,000 steps) are the longest, and the chain bench takes 55,000 steps a corner at 7.4 to 11.4 ms a step.

## 3. Ports

The whole circuit, lomvco_clk, has the following ports. The VCO alone (lomvco) keeps vdd, vss, ibias, en, the code and vtune, and its outp and outn drive the chain inside lomvco_clk.

| Port                           | Direction | Level                               | Function                                                    |
|--------------------------------|-----------|-------------------------------------|-------------------------------------------------------------|
| vdd, vss                       | supply    | 1.08 to 1.32 V                      | VCO supply                                                  |
| vdd_div                        | supply    | 1.08 to 1.32 V, within 0.1 V of vdd | divider chain supply                                        |
| ibias                          | input     | 300 uA, drawn out of the pin        | reference for the tail and buffer mirrors                   |
| ibias_div                      | input     | 100 uA, drawn out of the pin        | reference for the chain                                     |
| en                             | input     | CMOS                                | high runs the VCO and the chain; low turns both off and holds clk_div low |
| b2 b1 b0                       | input     | CMOS                                | band code, 0 the highest band, 7 the lowest                 |
| vtune                          | input     | 0.2 to 1.0 V                        | fine tune, frequency falls as vtune rises                   |
| outi_p, outi_n, outq_p, outq_n | output    | CML, 10 fF or less each             | f/2 in quadrature, Q lagging I by 90 degrees                |
| clk_div                        | output    | CMOS on vdd_div                     | f/16, to the calibration search and the PLL's divider       |

The calibration search, lomvco_cal, has the following ports. The datasheet (section 8) gives its use: target is round(16 f / f_ref) for a wanted VCO frequency f (768 for 4.8 GHz at 100 MHz), and the PLL holds vtune at 0.42 V with its loop open while busy is high.

| Port         | Direction | Function                                                                 |
|--------------|-----------|--------------------------------------------------------------------------|
| clk_ref      | input     | reference clock, 100 MHz nominal, up to 156.25 MHz                       |
| rst_n        | input     | asynchronous reset, active low, released into each clock domain by its own synchronizer |
| start        | input     | a rising edge starts a search                                            |
| target[11:0] | input     | wanted frequency as a count of clk_div cycles in 256 clk_ref cycles, held while busy |
| clk_div      | input     | f/16 from the divider chain                                              |
| code[2:0]    | output    | band code to b2 b1 b0, 4 after reset                                     |
| busy         | output    | high during a search                                                     |
| done         | output    | high once a search has ended, with or without error                     |
| error        | output    | the last search failed (clk_div stopped, too slow, or not following the code); code is back to its value before that search |

## 4. Use

The flow needs these tools, all on the project's machines: `signoff` (the sign-off command, which runs the benches at every corner, checks and extracts the drawn core, and holds each figure to the specification), ngspice 45, xschem, KLayout, OpenVAF, Verilator, Icarus Verilog, Yosys with its built-in read_slang, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with the packages of `requirements.txt` (numpy, scipy, pytest, matplotlib). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine (the Python packages of `requirements.txt`, the netlists from the xschem leaves, the core's GDS and its extraction):

```
make vco     # the whole VCO at tt: prints f_ghz, amp_in_v (tank) and supply_mw
make test    # pytest on the measurements, then signoff run on every configuration
```

`.ci/run` calls `make test`. `signoff sim signoff/lomvco.toml BENCH --corner tt` runs one bench at one corner while designing. Other targets:

```
make layout      # build/gds/lomvco_core.gds from layout/lomvco_core.py; prints the route resistances and the tie reach
make extracted   # Magic's extraction through signoff, with each device's fingers merged
make crossings   # the short benches at the four crossings and the chain at vdd_div 0.1 V from vdd, outside CI; writes doc/crossings.rst
make model       # build/model/lomvco.osdi from model/lomvco.va (OpenVAF)
make codesteps   # code steps 3 to 4 and 4 to 3 at ss_hot, outside CI; writes doc/records/codesteps.rst
make records RUN='...'   # tuning curves and band-select table from the model fitted in the last signoff run
make sensitivity # prescaler input sensitivity from 3.5 to 7 GHz at tt, ss_hot and ff_cold, outside CI; writes doc/records/sensitivity.rst
make plots RUN='...' RECORDS='...'   # the datasheet's plots in doc/img from the last signoff run and the records, each naming its run
make cosim       # build/cal/lomvco_cal_cosim.so, the calibration search for d_cosim (Verilator through ngspice's vlnggen)
make flow        # the calibration search through the stock OpenROAD flow into build/flow (calflow runs it afresh in CI)
make calibration RUN='...'   # the search around the model at every corner from 4.7 to 5.8 GHz, on the last signoff run's fits; writes doc/records/calibration.rst
```

## 5. Repository

| Path                | Contents                                                        |
|---------------------|-----------------------------------------------------------------|
| `xschem/`           | leaf schematics: pair, tail, filter, bank, fine, buffer, prescaler, CML divider, CML to CMOS converter, CMOS divider |
| `spice/`            | core, VCO, inductor model, divider chain and whole circuit      |
| `benches/`          | ngspice benches and their Python post scripts; `cal/` the search's d_cosim wrapper and `calreset_tb.sv` its Icarus testbench; `lib/` holds the bench surroundings: the VCO into the prescaler (`rig.spice`), into a lumped divider input for AC and noise (`rig_linear.spice`), and the whole circuit (`rig_clk.spice`) |
| `lomvco_meas/`      | measurement code (frequency, envelope, start-up, imbalance, band, tune port, phase-noise terms, divider cycles and quadrature, model fit and check, records, code steps, netlist and deck edits, calibration search margins, flow reports, testbench counts) |
| `tests/`            | pytest tests of the measurement code; `cases/` holds their inputs, `faults/` the planted faults |
| `signoff/`          | sign-off configuration, the locked limits and the pending list  |
| `layout/`           | KLayout scripts: the core layout and its picture                |
| `model/`            | Verilog-A frequency model                                       |
| `rtl/`              | the calibration search in SystemVerilog                         |
| `flow/`             | the search's OpenROAD flow script, configuration and constraints |
| `records/`          | configuration of the code-step and sensitivity records, outside CI |
| `scripts/`          | finger merge of the extraction, crossings table, model records, code-step, sensitivity and calibration records |
| `crossings/`        | configuration of the crossings, outside CI                      |
| `doc/`              | datasheet, design notes, design review table, crossings table, records (`records/`) and plots (`img/`, drawn by `plots.py`) |
