# hueline

hueline is a fully differential fifth-order Butterworth low-pass filter IP with a 25 MHz corner, for the
receive IF of an automotive FMCW radar on SKY130. It runs from 1.62 V to 1.98 V over -40 C to 125 C, wakes
from power-down in about 343 ns under its own clocked sequencer, and lets a production tester read each of
its two sections through test modes.

The signal passes a passive RC pole, whose resistance includes the 200 ohm source, and two Sallen-Key
biquads (Q 0.618 and Q 1.618). The active element of each biquad is a degenerated differential gain stage,
which sets the loop gain K and the common mode, followed by a super source follower. The first follower is
pMOS, the second nMOS, and each has its input device in a well of its own tied to its source.

```
            200R   R0          biquad1 (Q 0.618)            biquad2 (Q 1.618)
  INP/INN --/\/--/\/--+---- R1 -+- R2 -+- gain1 - ssf_p -+-- R1 -+- R2 -+- gain2 - ssf_n -+--- OUTP/OUTN
  (source)           C0*        C1*    C2*               |        C1     C2               |  2k diff, 1p each
                      |         '--- fed back from out1 -'        '--- fed back from out2 '
                                                       out1 ------ test TG (TM=1) -----> output pins
   * opened by a switch at the rail-side plate in mode 2 (TM=2), so biquad1 becomes a flat buffer
   IREF --> bias (mirrors, power-down, fast-charge) --> bias lines of every stage
   CLK, EN, TM[1:0] --> sequencer (VDDD) --> level shifters --> power-down, fast-charge, clamp, mode switches
```

## Results

Every figure below comes from the sign-off run of `.ci/run` (`signoff run signoff/hueline.toml` in a clean
clone of commit 5b8410f), with biquad2 extracted from its layout and every other block on its schematic.
Rows with mismatch samples give the range over their 5 fixed-seed samples. The bench named is the deck in
`benches/` that printed the figure.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB corner, 5 samples | 20 to 31 MHz | 24.46 to 24.70 MHz | 21.13 to 21.42 MHz | 26.74 to 26.91 MHz | ac |
| -3 dB corner at 0.9 V and 1.1 V input | 20 to 31 MHz | 24.62 to 24.69 MHz | 21.35 to 21.37 MHz | 26.83 to 26.95 MHz | ac |
| passband peaking, 5 samples | at most 1.0 dB | 0.022 to 0.053 dB | 0.086 to 0.173 dB | 0 dB | ac |
| attenuation at 100 MHz | at least 40 dB | 50.8 dB | 50.0 dB | 50.6 dB | ac |
| HD3, 400 mVpp out, 4 MHz | at most -40 dBc | -47.6 dBc | -44.0 dBc | -47.5 dBc | hd3 |
| HD3 at 0.9 V and 1.1 V input | at most -40 dBc | -48.2 to -46.4 dBc | -43.3 to -41.8 dBc | -48.0 to -46.6 dBc | hd3 |
| output noise, 10 kHz to 100 MHz | at most 500 uVrms | 392 uVrms | 353 uVrms | 415 uVrms | noise |
| wake-up, EN to READY | at most 400 ns | 343.1 ns | 343.2 ns | 343.1 ns | wakeup |
| settled at READY, 5 samples | at most 5 mV | 0.30 mV | 0.63 mV | 0.11 mV | wakeup |
| power | at most 7 mW | 6.54 mW | | | power |
| power-down VDDA current | at most 5 uA | | | 0.062 uA | pdown |
| 4 MHz over 100 MHz tone, woken by the sequencer | at least 40 dB | 50.9 dB | 50.1 dB | 50.6 dB | function |
| phase margin, ssf_p loop | at least 45 deg | 65.0 deg | 60.1 deg | 70.5 deg | stability |
| phase margin, ssf_n loop | at least 45 deg | 74.1 deg | 75.2 deg | 73.4 deg | stability |
| mode 2 peak above the DC gain | at least 2 dB | 3.65 dB | 3.90 dB | 2.97 dB | testmode |
| mode 2 peak against biquad2 in place | at most 5% | 1.37% | 0.92% | 2.28% | testmode |
| mode 1 and mode 2 level shifts | at most 1 mV | under 1 nV | under 1 nV | under 10 nV | modes |
| model's corner against the transistors' | at most 5% | 0.48% | 0.35% | 0.50% | model |
| test-mode mapping's corner against the transistors' | at most 5% | 0.36% | 0.36% | 0.50% | model |
| untrimmed offset sigma, 30 samples (stretch) | at most 8 mV | 4.5 mV | | | offset |
| two-tone IIP3 (stretch) | at least 0 dBV | 4.9 dBV | | | iip3 |

The sequencer's logic bench and reset test report 0 failures and 0 unknowns (Icarus, RTL and gate level),
and its OpenROAD run on sky130hd has 0 violations and no negative slack at the slow and fast corners.
`signoff run signoff/biquad2.toml` ends in SIGNOFF PASS.

Every row above holds at the lock's three corners. The range of the specification is wider: every
combination of process (tt, ss, ff, sf, fs), VDDA (1.62 V, 1.98 V), temperature (-40 C, 27 C, 125 C)
and passives (typical, high, low). `make pvt` runs `ac`, `hd3`, `noise` and `stability` at those 90
points, and `doc/pvt.rst` gives every figure (biquad2 extracted, no mismatch). The corner is exempt at
the 50 points where the RC product alone puts it outside 20 to 31 MHz, and holds at every other point
(lowest 20.42 MHz). Peaking, attenuation, noise and both loops' phase margins hold at every point
(worst 0.638 dB, 43.6 dB, 481.4 uVrms, 55.4 degrees). HD3 misses at 1.62 V and -40 C: -38.25 dBc at
worst (sf transistors, low passives), at 5 points with 1.0 V input and at 5 and 4 points at 0.9 V and
1.1 V. That worst figure is of a nominal die. With mismatch HD3 also fails at 1.62 V with typical
transistors and typical passives at -40 C, and with fast transistors and low passives at 27 C. The
processes still move the corner by up to -8.3% at one supply, temperature and passives corner, against
the +-2% of the corner budget. `signoff/crossings.toml` holds the grid's four worst points in sign-off,
and `signoff/pending` lists every miss, the exempt points and their RC products.

The input common mode is 0.9 V to 1.1 V, with rows of the corner and HD3 at both ends at every lock
corner. The supply rejection (`psrr`) was last run before the range was closed (figures in
`doc/design_notes.rst`). The noise by block is in `doc/noise.rst`, from `make noise-table` at commit
cc24b6a, which was not run again on the circuit as it stands. The sections' pole frequencies and Q at the
lock corners and at the grid's worst points are in `doc/corner_budget.rst`.

Supply current at tt and 1.8 V by block, as each cell's bias sets it. Only the total is measured (`power`),
and the bias lines are the remainder.

| Block | Current |
|---|---|
| gain1 | 0.3 mA |
| ssf_p | 0.3 mA |
| gain2 | 1.94 mA |
| ssf_n | 0.8 mA |
| bias lines and sequencer | 0.29 mA |
| total, measured by `power` | 3.63 mA, 6.54 mW |

## Test modes

| TM | Controls | Path to the output pins |
|---|---|---|
| 0 | pd_b, en2 | pole, biquad1, biquad2 |
| 1 | pd_b, tst | pole and biquad1 through the test TG, gain2 and ssf_n off |
| 2 | pd_b, en2, flat | biquad2 behind biquad1 as a flat buffer, with C0, C1 and C2 opened |

The `testmode` bench compares each reading with its section in place. Mode 2 shows biquad2's own peak,
whose frequency error against the section in place is in the results above. Mode 1 reads the first
section's -3 dB frequency lower than in place, because the pins load out1.

## Model and production test

`model/hueline_model.py` is the filter's error and noise model: the nodal equations of one side of the
circuit, with each gain stage's K(s) and input admittance, each follower's gain, output impedance and
noise as `control` transfer functions fitted by `scipy`, and every resistor and capacitor at the corner.
The `model` bench (`model/bench.py`) takes those parameters from block benches at each corner, with
biquad2's passives and active part from its extraction, and compares the model with the whole filter
on transistors. It also takes the production test's readings at the pins in test modes 1 and 2 and
maps them to the corner with the frozen coefficients of `model/mapping.toml`.

| Figure (model bench of the sign-off run above, biquad2 extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| corner, transistors | 24.70 MHz | 21.41 MHz | 26.94 MHz |
| corner, model | 24.58 MHz | 21.33 MHz | 26.81 MHz |
| corner, mapped from the test readings | 24.61 MHz | 21.33 MHz | 26.81 MHz |
| noise, model against .noise | +1.8% | +1.4% | +1.7% |

The test procedure and the mapping are in `doc/datasheet.rst`. `make model-records` writes
`doc/model_records.rst`. Its records of 1000 model dies were made before the range was closed (the corner
spanned 18.7 to 30.4 MHz) and were not run again on the filter as it now stands.

## Layout

biquad2 (gain2, ssf_n and the section's passives) is drawn by `layout/biquad2.tcl` in Magic from the PDK's
device generators, and `make layout` writes `build/layout/biquad2.gds`. Its placement table and device
table are described in `doc/design_notes.rst`. The filter configuration simulates biquad2 extracted, and
`signoff/biquad2.toml` signs off the block alone. Figures from its run in `.ci/run`, on the extracted
layout:

| Item | Result |
|---|---|
| size | 413.5 x 317.9 um (131468 um2) |
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS | match |
| phase margin, ssf_n loop, biquad2 alone | 78.6 deg (tt), 76.4 deg (ss_cold), 78.7 deg (ff_hot) |
| rail resistance from the pin to any device, printed by `make layout` | 0.297 ohm (VDDA), 0.406 ohm (VSS) |
| planted layout fault (m1p in the substrate) | caught by LVS |

![biquad2 layout](doc/biquad2_layout.png)

VDDA and VSS are metal4 and metal5 sheets with via arrays over the rows that carry rail current. biquad2's
block bench at tt reads f0 24.71 MHz, Q 1.582 and K2 1.064 extracted (`signoff sim pvt/grid.toml
biquad2_block --corner reference`), because the wiring and each MIM unit's fringe add to C1 and C2, and C2
sits at the 20 um unit floor. C1 is solved on the extracted block.

## Tools

The project needs ngspice 45, Yosys, Icarus Verilog, Magic, netgen, KLayout with its Python module, OpenROAD
with its flow scripts (`$FLOW_HOME`), the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, control and
pytest, and `signoff`, the sign-off command of the project. `signoff run` runs the benches at every corner and mismatch sample and holds each
figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make run` | simulates the filter at typical and prints its main figures |
| `make test` | builds everything from source, runs the unit tests and `signoff run` on every configuration in `signoff/`, and prints the pending list |
| `make headroom` | saturation margin of every device at tt, ss_cold and ff_hot, or at a crossing (`AT="--temp 125 --vdd 1.62"`) |
| `make crossings` | each block's shortest bench at the crossings outside the lock's corners, outside sign-off |
| `make pvt` | `ac`, `hd3`, `noise` and `stability` at every point of the specification's range (90 points and a reference), on all cores; rewrites `doc/pvt.rst` and the grid's rows of `signoff/pending` |
| `make noise-table` | rewrites `doc/noise.rst` from a `.noise` run at tt and ff_hot |
| `make plots` | runs `ac`, `noise` and `wakeup` at tt, ss_cold and ff_hot and redraws the datasheet's plots in `doc/` |
| `make datasheet-table RUN=folder` | rewrites `doc/electrical.rst` from the folder of a sign-off run (`LABEL="..."` names the run) |
| `make mapping` | runs the `model` bench at tt, ss_cold and ff_hot and fits the test mapping's coefficients again into `model/mapping.toml` |
| `make model-records` | runs the `model` bench and writes the corner, peaking and noise records of the model to `doc/model_records.rst` |
| `make logic` | the sequencer's self-checking bench and reset test in Icarus |
| `make layout` | draws biquad2 in Magic into `build/layout/biquad2.gds` |
| `make picture` | renders `doc/biquad2_layout.png` from the layout with KLayout |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `sequencer.spice` is generated from `rtl/` |
| `rtl/` | the wake-up sequencer and its testbenches |
| `benches/` | ngspice decks of the sign-off and block benches, and `measure.py` |
| `model/` | the error and noise model, its block benches (`model/decks/`), the `model` bench, the test mapping and its coefficients, and the records |
| `scripts/` | synthesis, netlist conversion, logic bench, flow, headroom, noise table and passive solve scripts |
| `crossings/` | the configuration of the crossings, run by `make crossings` |
| `pvt/` | the grid's configuration and its generator, run by `make pvt` |
| `layout/` | the Magic script that draws biquad2, its wrapper and the picture script |
| `flow/` | OpenROAD flow settings of the sequencer |
| `signoff/` | the configurations (`hueline.toml`, `biquad2.toml`, and `crossings.toml` for the grid's worst points), the part they share (`filter.inc.toml`), the locked limits and the pending list |
| `doc/` | datasheet with its electrical table and plots, review table, design notes, noise table, corner budget and the layout picture |
| `tests/` | unit tests, test cases and planted faults |
