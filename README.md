# lomvco

lomvco is a 4.8 to 5.6 GHz LC voltage-controlled oscillator, a hard macro on IHP SG13G2 for the clock of a chip-to-chip SerDes. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 125 C). An NMOS cross-coupled pair restores the loss of a 1.2 nH center-tapped tank, a PMOS current source feeds the center tap, and an 8 pF MIM capacitor at that node shorts the tail's noise at twice the oscillation frequency so that it is not upconverted into phase noise. A 3-bit MIM bank selects one of eight bands, two MOS capacitors tune within a band from `vtune`, and an AC-coupled CML buffer drives the divider input.

This release is the first circuit: every block is on transistors at schematic level and the whole VCO runs in every bench. The core is not drawn yet, and the Verilog-A model is not written yet.

## 1. Block diagram

```
               vdd
                |
  ibias, en, b2 -[ tail: PMOS mirror, b2 segment, start-up kick ]-- ct --+--[ filter: 8 pF cmim ]-- vss
                        |                                               |
                       ibuf                        [ inductor 1.2 nH, center tap at ct ]
                        |                             |                          |
                        |              p -------------+--------------------------+------------- n
                        |              |   [ pair: cross-coupled NMOS, 2 x 140 um ]            |
                        |              |   [ bank: 7 cmim units p to n, b2 b1 b0, off plates at ct ]
                        |              |   [ fine: MOS capacitors, AC-coupled, vtune ]         |
                        +--------------+---[ buffer: AC-coupled CML, 1.6 mA ]------------------+
                                                     |            |
                                                   outp         outn  --> divider input
```

The core is the pair, tail, filter and bank (`spice/lomvco_core.spice`). The top level (`spice/lomvco.spice`) adds the fine capacitors, the buffer and the inductor model (`spice/lomvco_ind.spice`: two 0.375 nH halves with k = 0.6 and 1.885 ohm each, Q = 10 at 5 GHz).

## 2. Ports

The macro has the following ports.

| Port       | Direction | Level                          | Function                                         |
|------------|-----------|--------------------------------|--------------------------------------------------|
| vdd, vss   | supply    | 1.08 to 1.32 V                 | one supply for every block                       |
| ibias      | input     | 300 uA, drawn out of the pin   | reference for the tail and buffer mirrors        |
| en         | input     | CMOS                           | high runs the VCO, low turns tail and buffer off |
| b2 b1 b0   | input     | CMOS                           | band code, 0 the highest band, 7 the lowest      |
| vtune      | input     | 0.2 to 1.0 V                   | fine tune, frequency falls as vtune rises        |
| outp, outn | output    | CML                            | buffered clock to the divider input              |

## 3. Results

The table below gives the worst figure of each row of the specification over the corners that the row names (tt, ss_cold, ss_hot, ff_cold; 30 mismatch samples at tt for imbalance). Every figure comes from the schematic netlists with estimated wire loads, from the run `signoff run signoff/lomvco.toml` made by `.ci/run` in a fresh clone of this release on 2026-12-23 (verdict SIGNOFF OPEN, since the model row is not built). No figure comes from an extracted layout or from the model yet.

| Row            | Limit             | Worst        | Corner       | Source    |
|----------------|-------------------|--------------|--------------|-----------|
| band_low       | 4.8 GHz or less   | 4.564 GHz    | ff_cold      | schematic |
| band_high      | 5.6 GHz or more   | 6.017 GHz    | ff_cold      | schematic |
| band_overlap   | 30 MHz or more    | 167 MHz      | ss_hot       | schematic |
| startup        | 100 ns or less    | 8.8 ns       | ss_hot       | schematic |
| settle         | 2 % or less       | 0.034 %      | ss_hot       | schematic |
| amplitude      | 0.4 to 1.3 V      | 0.834 to 1.107 V | all      | schematic |
| gm_margin      | 2.5 or more       | 2.68         | ss_hot       | schematic |
| tail_filter    | 6 dB or more      | 8.1 dB       | ff_cold      | schematic |
| imbalance      | 3 % or less       | 0.89 %       | tt sample 6  | schematic |
| power          | 10 mW or less     | 8.49 mW      | tt           | schematic |
| function_tt    | 0.3 V or more     | 0.524 V      | tt           | schematic |
| function       | 0.3 V or more     | 0.482 V      | ss_hot       | schematic |
| model          | 1 % or less       | not built    |              |           |
| phase_noise    | -110 dBc/Hz (stretch) | -105.9 dBc/Hz, estimate, missed | tt | schematic |
| flicker_corner | 1 MHz (stretch)   | 11.8 MHz, estimate, missed | tt | schematic |
| core_area      | reported          | not drawn    |              |           |

The project adds two rows of its own, from the same run.

| Row           | Limit          | Worst   | Corner  | Source    |
|---------------|----------------|---------|---------|-----------|
| device_stress | 1.5 V or less  | 1.33 V  | ff_cold | schematic |
| start_phase   | 0.9 or more    | 1.000   | tt      | schematic |

The same run took 273 s of wall time for the whole of `.ci/run` on 8 cores. Its transient benches took 0.98 million steps at 1.9 to 2.1 ms a step (step_us and steps in each bench's output).

## 4. Use

The flow needs these tools, all on the project's machines: `signoff` (the sign-off command, which runs the benches at every corner and holds each figure to the specification), ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine (the Python packages of `requirements.txt` and the netlists from the xschem leaves):

```
make vco     # the whole VCO at tt: prints f_ghz, amp_in_v (tank) and supply_mw
make test    # pytest on the measurements, then signoff run on every configuration
```

`.ci/run` calls `make test`. `signoff sim signoff/lomvco.toml BENCH --corner tt` runs one bench at one corner while designing.

## 5. Repository

| Path                | Contents                                                        |
|---------------------|-----------------------------------------------------------------|
| `xschem/`           | leaf schematics: pair, tail, filter, bank, fine, buffer          |
| `spice/`            | core, top level and inductor model                              |
| `benches/`          | ngspice benches and their Python post scripts; `lib/` holds the bench surroundings and the divider input |
| `lomvco_meas/`      | measurement code (frequency, envelope, start-up, imbalance, band, Leeson estimate) |
| `tests/`            | pytest tests of the measurement code; `cases/` holds their inputs |
| `signoff/`          | sign-off configuration, the locked limits and the pending list  |
| `doc/`              | design notes and the design review table                        |
