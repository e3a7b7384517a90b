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

RESULTS_TABLE

## Tools

The project needs ngspice 45, Yosys, Icarus Verilog, OpenROAD with its flow scripts (`$FLOW_HOME`), the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, control and pytest, and `signoff`, the sign-off
command of the project. `signoff run` runs the benches at every corner and mismatch sample and holds each
figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make run` | simulates the filter at typical and prints its main figures |
| `make test` | builds everything from source, runs the unit tests and `signoff run` on every configuration in `signoff/`, and prints the pending list |
| `make headroom` | saturation margin of every signal-path device at tt and ss_cold |
| `make logic` | the sequencer's self-checking bench and reset test in Icarus |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `sequencer.spice` is generated from `rtl/` |
| `rtl/` | the wake-up sequencer and its testbenches |
| `benches/` | ngspice decks of the sign-off benches and `measure.py` |
| `scripts/` | synthesis, netlist conversion, logic bench, flow and headroom scripts |
| `flow/` | OpenROAD flow settings of the sequencer |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | review table and design notes |
| `tests/` | unit tests, test cases and planted faults |
