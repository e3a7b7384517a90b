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
  (source)           C0         C1     C2                |        C1     C2               |  2k diff, 1p each
                      |         '--- fed back from out1 -'        '--- fed back from out2 '
                      '----- bypass TG (TM=2) ------------>out1 ------ test TG (TM=1) -----> output pins
   IREF --> bias (mirrors, power-down, fast-charge) --> bias lines of every stage
   CLK, EN, TM[1:0] --> sequencer (VDDD) --> level shifters --> power-down, fast-charge, clamp, mode switches
```

## Results at typical

Every figure below comes from the schematic, from one `signoff run signoff/hueline.toml` made before biquad2 was drawn,
at the typical corner (tt, 27 C, 1.8 V). The last column gives the worst of tt, ss_cold and ff_hot where the row
holds at every corner. The bench named is the deck in `benches/` that printed the figure.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| -3 dB corner | 20 to 31 MHz | 24.82 MHz | 21.40 MHz (ss_cold) | ac |
| passband peaking | at most 1.0 dB | 0.013 dB | 0.038 dB (ss_cold) | ac |
| attenuation at 100 MHz | at least 40 dB | 53.3 dB | 52.6 dB (ff_hot) | ac |
| HD3, 400 mVpp out, 4 MHz | at most -40 dBc | -48.9 dBc | -44.4 dBc (ff_hot) | hd3 |
| output noise, 10 kHz to 100 MHz | at most 500 uVrms | 1067 uVrms, missed | 1130 uVrms (ff_hot) | noise |
| wake-up, EN to READY | at most 400 ns | 343.1 ns | 343.2 ns (ss_cold) | wakeup |
| settled at READY, 5 mismatch samples | at most 5 mV | 0.45 mV | 0.77 mV (ss_cold) | wakeup |
| power | at most 7 mW | 4.56 mW | (tt only) | power |
| power-down VDDA current | at most 5 uA | (ff_hot only) | 0.48 uA (ff_hot) | pdown |
| 4 MHz over 100 MHz tone, woken by the sequencer | at least 40 dB | 53.4 dB | 52.7 dB (ff_hot) | function |
| phase margin, ssf_p loop | at least 45 deg | 55.4 deg | 53.9 deg (ss_cold) | stability |
| phase margin, ssf_n loop | at least 45 deg | 63.9 deg | 51.0 deg (ss_cold) | stability |
| model and test-mode corner | at most 5% | not built | | model |
| untrimmed offset sigma (stretch) | at most 8 mV | 23.8 mV, missed | (tt only, 30 samples) | offset |
| two-tone IIP3 (stretch) | at least 0 dBV | 5.8 dBV | (tt only) | iip3 |

The sequencer's logic bench and reset test report 0 failures and 0 unknowns (Icarus, RTL and gate level), and
its OpenROAD run on sky130hd has 0 violations and 0.649 ns and 0.16 ns of worst slack at the slow and fast
corners. The run ends in SIGNOFF OPEN, because noise is missed and the model is not built, and both stand in
`signoff/pending`.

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
