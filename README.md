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

Every figure below comes from the schematic, from one `signoff run signoff/hueline.toml` made before biquad2 was drawn,
at the typical corner (tt, 27 C, 1.8 V). The last column gives the worst of tt, ss_cold and ff_hot where the row
holds at every corner. The bench named is the deck in `benches/` that printed the figure.

Every figure below comes from the schematic (no layout is drawn yet), from `signoff sim` of each bench at
tt, ss_cold and ff_hot. Rows with mismatch samples give the worst of the five samples. The bench named is
the deck in `benches/` that printed the figure.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB corner, nominal | 20 to 31 MHz | 23.23 MHz | 20.19 MHz | 25.75 MHz | ac |
| -3 dB corner, 5 samples | 20 to 31 MHz | 20.53 MHz | 17.40 MHz, missed | 22.63 MHz | ac |
| passband peaking, 5 samples | at most 1.0 dB | 0.21 dB | 0.12 dB | 0.12 dB | ac |
| attenuation at 100 MHz | at least 40 dB | 49.7 dB | 50.1 dB | 49.5 dB | ac |
| HD3, 400 mVpp out, 4 MHz | at most -40 dBc | -44.0 dBc | -41.0 dBc | -45.3 dBc | hd3 |
| output noise, 10 kHz to 100 MHz | at most 500 uVrms | 1052 uVrms, missed | | | noise |
| wake-up, EN to READY | at most 400 ns | 343.1 ns | 343.2 ns | 343.1 ns | wakeup |
| settled at READY, 5 samples | at most 5 mV | 6.99 mV, missed | 14.2 mV, missed | 5.34 mV, missed | wakeup |
| power | at most 7 mW | 4.54 mW | | | power |
| power-down VDDA current | at most 5 uA | | | 0.046 uA | pdown |
| 4 MHz over 100 MHz tone, woken by the sequencer | at least 40 dB | 49.8 dB | 50.0 dB | 49.5 dB | function |
| phase margin, ssf_p loop | at least 45 deg | 58.5 deg | 56.9 deg | 68.6 deg | stability |
| phase margin, ssf_n loop | at least 45 deg | 64.4 deg | 51.5 deg | 66.2 deg | stability |
| mode 2 peak above DC gain | at least 2 dB | 4.04 dB | 4.00 dB | 4.23 dB | testmode |
| mode 2 peak against biquad2 in place | at most 5% | 1.86% | 2.09% | 0.46% | testmode |
| mode 1 and mode 2 level shifts | at most 1 mV | under 1 nV | under 1 nV | 12 nV | modes |
| model and test-mode corner | at most 5% | not built | | | model |

The sequencer's logic bench and reset test report 0 failures and 0 unknowns (Icarus, RTL and gate level), and
its OpenROAD run on sky130hd has 0 violations and 0.652 ns and 0.161 ns of worst slack at the slow and fast
corners. Noise, the model, the corner under mismatch and the settling at READY stand in `signoff/pending`.

## Test modes

| TM | Controls | Path to the output pins |
|---|---|---|
| 0 | pd_b, en2 | pole, biquad1, biquad2 |
| 1 | pd_b, tst | pole and biquad1 through the test TG; gain2 and ssf_n off |
| 2 | pd_b, en2, flat | biquad2 behind biquad1 as a flat buffer, C0, C1 and C2 opened |

The `testmode` bench compares each reading with its section in place. Mode 1 reads the first section's
-3 dB frequency 8.3%, 5.2% and 11.3% low at tt, ss_cold and ff_hot, because the pins load out1.

## Layout

biquad2 (gain2, ssf_n and the section's passives) is drawn by `layout/biquad2.tcl` in Magic from the PDK's
device generators, and `make layout` writes `build/layout/biquad2.gds`. Its placement table and device table
are described in `doc/design_notes.rst`. The filter configuration simulates biquad2 extracted, and
`signoff/biquad2.toml` signs off the block alone. Figures from `signoff run signoff/biquad2.toml`, on the
extracted layout:

| Item | Result |
|---|---|
| size | 282 x 258 um (72850 um2) |
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS | match |
| phase margin, ssf_n loop, biquad2 alone | 74.9 deg (tt), 60.1 deg (ss_cold), 74.2 deg (ff_hot) |
| planted layout fault (m1p in the substrate) | caught by LVS |

![biquad2 layout](doc/biquad2_layout.png)

The filter at tt, schematic against extracted biquad2 (`signoff sim signoff/hueline.toml ac` and `noise`,
`--corner tt`, with and without `--schematic`, no mismatch):

| Figure | Schematic | biquad2 extracted |
|---|---|---|
| -3 dB corner | 25.19 MHz | 22.86 MHz |
| passband peaking | 0.004 dB | 0.40 dB |
| output noise, 10 kHz to 100 MHz | 1093 uVrms | 941 uVrms |

Extracted, the corner falls to 19.83 MHz at ss_cold, below the specification's 20 MHz, because Magic extracts
fringe capacitance across every MIM unit. The passives are still fitted to the schematic, and the miss is in
`signoff/pending`.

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
| `make headroom` | saturation margin of every signal-path device at tt and ss_cold |
| `make logic` | the sequencer's self-checking bench and reset test in Icarus |
| `make layout` | draws biquad2 in Magic into `build/layout/biquad2.gds` |
| `make picture` | renders `doc/biquad2_layout.png` from the layout with KLayout |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `sequencer.spice` is generated from `rtl/` |
| `rtl/` | the wake-up sequencer and its testbenches |
| `benches/` | ngspice decks of the sign-off benches and `measure.py` |
| `scripts/` | synthesis, netlist conversion, logic bench, flow and headroom scripts |
| `layout/` | the Magic script that draws biquad2, its wrapper and the picture script |
| `flow/` | OpenROAD flow settings of the sequencer |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | review table and design notes |
| `tests/` | unit tests, test cases and planted faults |
