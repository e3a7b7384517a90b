hueline datasheet
=================

hueline is a fully differential fifth-order Butterworth low-pass filter with a 25 MHz corner, built for
the receive IF of an automotive FMCW radar on SKY130. It runs from 1.62 V to 1.98 V over -40 C to
125 C, wakes from power-down under its own clocked sequencer, and lets a production tester read each
of its two sections at the output pins through two test modes.

The signal passes a passive RC pole, whose resistance includes the 200 ohm source, and two Sallen-Key
biquads with Q 0.618 and Q 1.618. The active element of each biquad is a degenerated differential gain
stage, which sets the loop gain K and the common mode, followed by a super source follower. The first
follower is pMOS and the second nMOS. A mirror bias network fed from IREF supplies every stage, and a
VDDD to VDDA level shifter carries each control of the sequencer to the analog switches.

::

               200R   R0          biquad1 (Q 0.618)            biquad2 (Q 1.618)
     INP/INN --/\/--/\/--+---- R1 -+- R2 -+- gain1 - ssf_p -+-- R1 -+- R2 -+- gain2 - ssf_n -+--- OUTP/OUTN
     (source)           C0*        C1*    C2*               |        C1     C2               |  2k diff, 1p each
                         |         '--- fed back from out1 -'        '--- fed back from out2 '
                                                          out1 ------ test TG (TM=1) -----> output pins
      * opened by a switch at the rail-side plate in mode 2 (TM=2), so biquad1 becomes a flat buffer
      IREF --> bias (mirrors, power-down, fast-charge) --> bias lines of every stage
      CLK, EN, TM[1:0] --> sequencer (VDDD) --> level shifters --> power-down, fast-charge, clamp, mode switches

Every analog block is built from the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The
sequencer is synthesised to sky130_fd_sc_hd cells and simulated at transistor level with the filter.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Description
   * - INP, INN
     - input
     - VDDA
     - Differential input at 1.0 V common mode, driven through 200 ohm per side. The source resistance
       is part of the input pole.
   * - OUTP, OUTN
     - output
     - VDDA
     - Differential output for 2 kohm differential and 1 pF per side. The output clamp shorts the
       two pins while EN is low and during wake-up.
   * - IREF
     - input
     - VDDA
     - 10 uA reference current into the pin, returned to VSS.
   * - CLK
     - input
     - VDDD
     - 100 MHz clock of the sequencer.
   * - EN
     - input
     - VDDD
     - High enables the filter. Low powers it down and resets the sequencer at once.
   * - TM0, TM1
     - input
     - VDDD
     - Test mode code (TM1 TM0), synchronised to CLK.
   * - READY
     - output
     - VDDD
     - High once the output has settled after wake-up or a change of mode.
   * - VDDA
     - supply
     -
     - Analog supply, 1.62 V to 1.98 V.
   * - VDDD
     - supply
     -
     - Supply of the sequencer and of the level shifters' inputs, 1.62 V to 1.98 V, independent of
       VDDA.
   * - VSS
     - ground
     -
     - Ground of both supplies.

EN must be low while the supplies ramp, so that the sequencer starts from reset. Each level shifter
is designed to settle in its power-down state, with the output clamp on, while VDDD is absent. No
bench removes VDDD, so that state has not been simulated.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 6 10 14 70

   * - EN
     - TM1 TM0
     - Mode
     - Path to the output pins
   * - 0
     - any
     - power-down
     - None. The bias lines sit at the rails, every stage is off, the outputs are clamped together and
       READY is low.
   * - 1
     - 0 0
     - normal
     - Input pole, biquad1 and biquad2.
   * - 1
     - 0 1
     - test mode 1
     - Input pole and biquad1 through the test transmission gate. gain2 and ssf_n are off.
   * - 1
     - 1 0
     - test mode 2
     - biquad2, behind biquad1 turned into a flat buffer of gain K1 by opening C0, C1 and C2.
   * - 1
     - 1 1
     - reserved
     - As in normal mode.

The sequencer drives six controls, each through its own level shifter.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Control
     - High
     - Action
   * - pd_b
     - from the third clock edge after EN rises
     - Releases the power-down switches of the bias network and closes ssf_p's loop switches.
   * - fc
     - the first 6 cycles after pd_b
     - Adds fast-charge current to the bias lines nb1, nb2 and pb2.
   * - clamp
     - in power-down and the first 20 cycles after pd_b
     - Turns on the transmission gate between OUTP and OUTN.
   * - en2
     - normal mode and test mode 2
     - Turns on biquad2's bias lines and ssf_n's loop switches. When it is low, ssf_n's M1 drain is
       parked at VDDA, so that its well junction stays reverse biased under the test path.
   * - tst
     - test mode 1
     - Turns on the test transmission gate from out1 to the output pins.
   * - flat
     - test mode 2
     - Opens C0 and biquad1's C2 with nMOS switches to VSS and biquad1's C1 with a pMOS at out1.

READY rises 32 cycles after pd_b, which is 343 ns after EN at 100 MHz (row ``wakeup_time``, sign-off
run, extracted). A change of TM while EN is high is synchronised in the same way and restarts the
sequence with READY low. In normal mode each capacitor switch of test mode 2 stays in series with its
capacitor.

In test mode 2 the pins show biquad2's own peak. Its frequency lies 1.37%, 0.92% and 2.28% from
biquad2's peak in place at tt, ss_cold and ff_hot (row ``tm2_peak_error``, sign-off run, extracted).
In test mode 1 the pins and biquad2's passives load out1, so the first section's -3 dB frequency reads
lower at the pins than in place. The production test maps the reading at the pins as it is.

Electrical characteristics
--------------------------

The filter's benches drive the input at 1.0 V common mode through 200 ohm per side, feed 10 uA into
IREF and load the output with 2 kohm differential and 1 pF per side. The benches of the whole circuit
(``wakeup``, ``function``, ``power`` and ``pdown``) drive CLK, EN and TM with 100 ps edges through
50 ohm, and the others hold the sequencer's outputs static through 1 kohm. The corners of the
specification's lock are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - VDDD
     - Temperature
     - res_high_po and MIM
   * - tt
     - tt
     - 1.8 V
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - 1.98 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 1.62 V
     - 125 C
     - low

The figures in this datasheet come from the runs below. biquad2 is the only drawn block. Where a run
names it extracted, its netlist is Magic's extraction of ``build/layout/biquad2.gds`` with wiring
capacitance, and every other block is simulated from its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Run
     - Command
     - biquad2
   * - sign-off run
     - ``signoff run signoff/hueline.toml`` by ``.ci/run`` in a clean clone of commit 5b8410f
     - extracted
   * - block sign-off run
     - ``signoff run signoff/biquad2.toml`` in the same clone
     - extracted
   * - plot run
     - ``make plots`` at commit 837c0b1, which runs ``signoff sim -j 2 signoff/hueline.toml ac noise
       wakeup --corner tt,ss_cold,ff_hot --samples 0 --out build/plots``
     - extracted
   * - supply run
     - ``signoff sim -j 2 signoff/hueline.toml psrr --corner tt,ss_cold,ff_hot --samples 5 --out
       build/psrr``, whose figures were committed with ff7f7e4
     - extracted
   * - headroom run
     - ``make headroom HEADROOM_CORNERS=ss_cold``
     - schematic
   * - noise table run
     - ``make noise-table``, which last wrote ``doc/noise.rst`` at commit cc24b6a
     - schematic
   * - crossing run
     - ``make crossings``, no mismatch
     - extracted
   * - grid run
     - ``make pvt``, no mismatch
     - extracted
   * - mapping run
     - ``make mapping`` at commit ec726ae, which runs ``signoff sim -j 3 signoff/hueline.toml model
       --corner tt,ss_cold,ff_hot --out build/model`` and fits ``model/mapping.toml``
     - extracted

The plot run, the supply run and the noise table run were made on earlier states of the circuit and
were not run again on the circuit as it stands. Their figures are those of the commits named.

The table below holds every row of the specification and every row of the project's own, from the
sign-off run. A range is the spread over the fixed-seed mismatch samples named beside it. An empty
cell is a corner at which the row is not held. ``corner_3db`` and ``peaking`` draw their samples at
every corner. The Source column says what was simulated, read from the netlists that the run wrote, and a stretch row
gates nothing.

.. include:: electrical.rst

Frequency response
------------------

.. figure:: response.png

   Differential gain over its DC gain in normal mode, against the ideal fifth-order Butterworth
   response at 25 MHz, drawn at commit 837c0b1 (plot run, biquad2 extracted, no mismatch).

The plot shows the shape of the response. The corner, peaking and attenuation of the circuit as it
stands are those of the electrical table.

Output noise
------------

.. figure:: noise_density.png

   Differential output noise density in normal mode from .noise, drawn at commit 837c0b1 (plot run,
   biquad2 extracted).

In the plot the density falls out of its 1/f region to a flat floor at a few MHz and rises to a peak
just below the corner, because noise that enters the second section passes it with the section's own
gain. Integrated from 10 kHz to 100 MHz the output noise is 392, 353 and 415 uVrms at tt, ss_cold and
ff_hot (row ``noise``, sign-off run, extracted).

The contributions of each block and device class are tabulated in "Noise contributions"
(``doc/noise.rst``, noise table run, commit cc24b6a). That run keeps every block on its schematic,
because the grouping by block needs each device's instance path. Its totals and shares are those of the
circuit at that commit and are not repeated here.

Wake-up
-------

.. figure:: wakeup.png

   Wake-up from power-down at tt, with EN and READY as a share of VDDD and the output's common mode
   and differential voltage, drawn at commit 837c0b1 (plot run, biquad2 extracted, no mismatch).

Without mismatch the differential output shows only the switching of the controls. The settling row
``wakeup_settled`` therefore runs 5 mismatch samples at each corner, and the output lies within
0.63 mV of its settled value from READY on (sign-off run, extracted).

Supply rejection
----------------

1 V of ripple on VDDA is compared with the differential output in normal mode, with the input at
common mode. The table gives the worst of 5 mismatch samples at each corner (supply run, extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz
     - 10 MHz
     - 25 MHz
   * - tt
     - 52.2 dB
     - 38.3 dB
     - 29.2 dB
   * - ss_cold
     - 49.8 dB
     - 36.8 dB
     - 29.8 dB
   * - ff_hot
     - 54.7 dB
     - 40.1 dB
     - 30.1 dB

One side of out1 follows VDDA within 1.0 to 1.4 dB at 25 MHz, because gain1's diode loads hang from
VDDA, so the rejection at the output rests on matching. Ripple on VDDD was not simulated.

Input common-mode range
-----------------------

The input common mode is 0.9 V to 1.1 V, and the benches drive 1.0 V. The rows ``corner_vcm`` and
``hd3_vcm`` hold the corner and HD3 at 0.9 V and 1.1 V at every lock corner (worst -41.8 dBc at ss_cold
and 1.1 V, ``signoff sim signoff/hueline.toml hd3 --corner tt,ss_cold,ff_hot``, biquad2 extracted), and
``make pvt`` runs both ends at every point of the range. At 1.62 V and -40 C HD3 misses at both ends
(worst -37.08 dBc at 0.9 V and -37.55 dBc at 1.1 V, sf transistors, grid run without mismatch), as it
does at 1.0 V, and gain1's tail and pair keep less than 0.1 V of margin there (section "Range").

Error and noise model
---------------------

``model/hueline_model.py`` holds the filter as the nodal equations of one side of the differential
circuit. The input pole, both Sallen-Key sections, the capacitor switches, the wiring to ground and the
pins' load are admittances between the model's nodes. Each gain stage is its gain K(s) into the
follower's gate and its input admittance. Each follower is a Thevenin source, its open-circuit gain
A(s) from the gate behind its output impedance Zo(s). Every block's transfer function is a
``control`` transfer function fitted by ``scipy`` to a block bench below 60 MHz. The next stage loads
each stage through the network itself, so no loading is assumed.

The ``model`` bench of ``signoff/hueline.toml`` takes every parameter from block benches at the same
corner, never from the filter's response:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block bench
     - What it gives the model
   * - ``active1``
     - gain1 driving ssf_p with out1 open: K1(s), gain1's input admittance, A1(s) and, with the input
       held, Zo1(s). The noise at the gate over K1 is gain1's input-referred density, and what the
       output adds over A1 is ssf_p's.
   * - ``active2``
     - The same for gain2 and ssf_n, on biquad2's extraction less its resistors and capacitors, so
       that the wiring of the drawn active part is in K2, A2, Zo2 and the input admittance. In mode 1
       it also gives the switched-off input and output admittances.
   * - passives
     - Each kit resistor and MIM capacitor of the pole, biquad1 and biquad2 simulated alone at the
       corner, and the wiring capacitors of the netlists (biquad2's from its extraction), folded into
       the model's nodes as the mean of the two sides.
   * - ``switches``, ``testpath``
     - The capacitor switches' resistance in normal mode and capacitance when open, and the test
       transmission gate as a two-port in mode 1.

Each gain stage's and follower's noise is a white density with a 1/f corner, and every resistor adds
4kTR. The model adds each source's power through its own transfer function to the output and
integrates from 10 kHz to 100 MHz. The ``model`` bench of the sign-off run (biquad2 extracted) gives:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - corner, transistors in normal mode (MHz)
     - 24.70
     - 21.41
     - 26.94
   * - corner, model (MHz)
     - 24.58
     - 21.33
     - 26.81
   * - model against transistors (row ``model_corner``, at most 5%)
     - 0.48%
     - 0.35%
     - 0.50%
   * - noise, model against the bench's own .noise on transistors
     - +1.8%
     - +1.4%
     - +1.7%

The sign-off run's ``noise`` row, also .noise on transistors, gives 392, 353 and 415 uVrms at the same
corners.

``make model-records`` ran the model bench before the range was closed, for the records too long for
sign-off, in Model records (``doc/model_records.rst``, model only): the corner and peaking over 1000
model dies, and the output noise density with each block's share. Over those dies the corner spans 18.7
to 30.4 MHz. 20 dies fall below 20 MHz, all with transistors toward ff_hot and both passives near their
high corners, and 4 peak above 1 dB (at most 1.29 dB), all with transistors toward ss_cold and fast
passives. These are the crossings that the section "Range" lists.

Production test
---------------

A tester reads each die at the pins in the two test modes and maps the readings to the normal-mode
corner with one function whose coefficients are the same for every die. Block benches are never
needed.

1. Power the die, drive the input at 1.0 V common mode through 200 ohm per side and load the output
   with 2 kohm differential and 1 pF per side, as in the benches. The mode-1 reading depends on this
   load, since out1 drives the pins.
2. Select test mode 1 (TM1 TM0 = 0 1) and wait for READY. Apply a differential tone of at most 100 mVpp
   at 1 MHz and at 10, 11, ..., 20 MHz, and read the differential output. f1 is the frequency at
   which the gain falls 3 dB below the gain at 1 MHz, interpolated in log frequency between the two
   readings that straddle it. A die whose gain is already 3 dB down at 10 MHz, or not yet at 20 MHz,
   is rejected.
3. Select test mode 2 (TM1 TM0 = 1 0) and wait for READY. Read the gain at 1 MHz and at 14, 15, ...,
   32 MHz. The peak frequency fpk and height hpk (in dB above the 1 MHz gain) come from a parabola
   through the highest reading and its two neighbours. A die whose highest reading is at 14 or 32 MHz,
   or whose three readings there show no peak, is rejected.
4. The corner is fc = exp(a + b ln f1 + c ln fpk + d hpk), with f1, fpk and fc in MHz and a =
   0.12834571, b = 0.39737659, c = 0.63039488, d = 0.01269591 per dB.

``model/testmode.py`` holds steps 2 to 4, with the coefficients of ``model/mapping.toml``. They were
fitted by ``model/derive_mapping.py`` on 403 model dies (the three corners and 400 dies drawn around
them) and are frozen. On those dies the mapping misses the model's corner by at most 0.74% (rms
0.23%). The model bench feeds the mapping the transistors' readings at the pins (biquad2 extracted)
and compares its answer with the transistors' corner in normal mode, given in "Error and noise
model":

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (``model`` bench, sign-off run)
     - tt
     - ss_cold
     - ff_hot
   * - mapped corner (MHz)
     - 24.61
     - 21.33
     - 26.81
   * - against the transistors (row ``testmode_corner``, at most 5%)
     - 0.36%
     - 0.36%
     - 0.50%

Dies with low passives and slow transistors, or with low passives and typical transistors at -40 C,
fail the checks of steps 2 and 3 and are rejected. The planted fault ``gain2_load_unit_count`` (six
load units in each of gain2's load resistors instead of five) lowers K2 and biquad2's Q, and sign-off
catches it through ``testmode_corner``.

Range
-----

The rows are signed off at the lock's three corners (``signoff run signoff/hueline.toml``) and at the
four worst points of the range (``signoff run signoff/crossings.toml``: sf at 1.62 V and -40 C with
low and with high passives, ss at 1.98 V and 125 C with high passives, and ff at 1.62 V and 125 C with
typical passives). ``make pvt`` runs ``ac``, ``hd3``, ``noise`` and ``stability`` at all 90 points of
process, supply, temperature and passives, without mismatch, and ``doc/pvt.rst`` gives every figure.
A point whose RC product alone puts the corner outside 20 to 31 MHz is exempt from the corner row,
and 50 points are. At every other point the corner holds (lowest 20.42 MHz, ff, 1.62 V, 125 C).

Over the grid, with biquad2 extracted and without mismatch:

=============================  ==============================  ================================
Row                            Worst point                     Figure
=============================  ==============================  ================================
corner, points not exempt      ff, 1.62 V, 125 C, typical      20.42 MHz
peaking                        ss, 1.62 V, 125 C, low          0.638 dB
attenuation at 100 MHz         ss, 1.98 V, -40 C, low          43.6 dB
HD3, 1.0 V input               sf, 1.62 V, -40 C, low          -38.25 dBc (misses)
noise                          ss, 1.98 V, 125 C, high         481.4 uVrms
phase margin, ssf_p            fs, 1.62 V, -40 C, typical      55.4 degrees
phase margin, ssf_n            fs, 1.62 V, -40 C, low          64.3 degrees
=============================  ==============================  ================================

HD3 misses the specification's -40 dBc at 5 points at 1.0 V input, all at 1.62 V and -40 C (four with
low passives), and at 5 and 4 points at 0.9 V and 1.1 V. These figures, and the worst figures of
``signoff/pending``, are those of nominal dies. With mismatch HD3 also fails at 1.62 V with typical
transistors and typical passives at -40 C, and with fast transistors and low passives at 27 C, because
a die's offsets push one half further into the short headroom of ssf_p's M2 and gain1's pair and tail.
Every miss stands in ``signoff/pending``. The processes still move the corner by up to -8.3% at one
supply, temperature and passives corner, against the +-2% that the corner budget allows.

Temperature behaviour of the passives
-------------------------------------

The corner's temperature behaviour rests on the kit model's resistor heads, which carry no
temperature coefficient in the simulated models (``libs.tech/combined``). The body of res_high_po
has +514 ppm/K there. The kit's source data give the head a coefficient of -430 ppm/K. Case V1 of the
design review estimates from it an RC product of 1.276 times nominal at ss_cold, against the 1.210
simulated. If the corner scaled with the RC product, that would lower it by about 5% at ss_cold and
bring the lowest sample there (21.13 MHz in the sign-off run) near 20.0 MHz. Neither figure was
simulated.

Layout
------

biquad2 (gain2, ssf_n and the section's passives) is drawn in Magic from the kit's device generators
and measures 413.5 x 317.9 um (131468 um2, bounding box of ``build/layout/biquad2.gds`` from ``make
layout``). The block sign-off run reports no DRC error and an LVS match. Its phase margin of ssf_n's
loop on the block alone is 78.6, 76.4 and 78.7 degrees at tt, ss_cold and ff_hot (block sign-off run,
extracted). The other blocks are not laid out.

Not run
-------

The following was not simulated or not built, and no figure in this datasheet covers it:

* Noise of the clocked parts. ngspice has no periodic noise analysis and its devices are silent in
  transient, so the noise row comes from .noise with the controls held static, and neither the
  sequencer's switching nor clock feedthrough into the output is in any noise figure.
* Coupling between VDDD, VSS and the substrate, and ripple on VDDD. The benches drive each supply
  from its own source, and the supply run puts ripple on VDDA alone.
* Layout of every block but biquad2, and so the wiring of the top level. Those blocks carry estimated
  wire loads. The extraction of biquad2 holds capacitance only, with no wiring resistance or
  inductance. The sequencer's OpenROAD layout is timed, but the filter's runs simulate its synthesised
  netlist without the routed wiring.
* Supply ramps, and the level shifters' state without VDDD. EN is assumed low while the supplies
  come up.
* Mismatch beyond the rows that ask for it. The corner and peaking rows and the settling row run 5
  fixed-seed samples at each corner, the offset row 30 at tt and the supply run 5 at each corner.
  Every other figure is nominal, HD3 among them. With mismatch HD3 also fails at 1.62 V with typical
  transistors and typical passives at -40 C, and with fast transistors and low passives at 27 C.
* Mismatch on the grid. ``make pvt`` runs ``ac``, ``hd3``, ``noise`` and ``stability`` at every
  point without mismatch, and ``signoff/crossings.toml`` adds 5 samples of ``ac`` at its four points.
  Wake-up, power, power-down current, the test modes and the model were not run on the grid.
* The model records (``doc/model_records.rst``) were made before the range was closed, and were not
  run again on the filter as it now stands.
* The output common mode. No figure of it is given for the circuit as it stands.
* Power at corners other than tt, and power-down current at corners other than ff_hot.
* Distortion at other frequencies and levels than the HD3 row's 4 MHz and 400 mVpp, and IIP3 at
  corners other than tt.
* The model's own limits. It is linear, so distortion, headroom and the wake-up transient are never
  modelled, and its blocks are fitted below 60 MHz, so its response above about 60 MHz is not
  compared with the transistors. The production test's mapping was checked at the three corners
  alone, never at the crossings or under mismatch on transistors.
* The head resistance's temperature coefficient of the kit's source data, as described above.
