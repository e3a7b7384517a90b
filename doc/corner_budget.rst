Corner budget
=============

The filter's corner rests on the RC product of res_high_po and cap_mim_m3_1 and on the active errors
of each section. Each section is measured alone on its block bench, and the sum is checked against
the whole filter at the same corner. Every figure below comes from one run,
``signoff sim -j 7 signoff/hueline.toml ac noise hd3 stability testmode biquad2_block biquad1_block
--corner tt,ss_cold,ff_hot``, with biquad2 extracted from its layout and every other block on the
schematic. The input common mode is 1.0 V.

Sections on their block benches
-------------------------------

``biquad1_block`` drives the input pole and biquad1 through the 200 ohm source, with biquad2 as the
load on out1, and fits a real pole times a pole pair from 100 kHz to 30 MHz. ``biquad2_block`` drives
biquad2 alone from a model of ssf_p's output impedance (25 ohm and 250 nH) at out1's level, loads it
as at the pins, and takes the pole pair nearest the origin of a fifth-order fit. The targets are
24.8 MHz for every pole, Q 0.618 for biquad1 and Q 1.618 for biquad2.

========  ===========  ===========  =======  =======  ===========  =======  =======
Corner    pole (MHz)   bq1 f0       bq1 Q    K1       bq2 f0       bq2 Q    K2
========  ===========  ===========  =======  =======  ===========  =======  =======
tt        25.30        24.47        0.627    1.170    24.35        1.592    1.067
ss_cold   34.73        19.06        0.589    1.199    21.52        1.676    1.062
ff_hot    27.47        27.02        0.617    1.092    26.80        1.544    1.070
========  ===========  ===========  =======  =======  ===========  =======  =======

At tt every pole sits within 2% of 24.8 MHz and each Q within 1.6% of its target. The split of the
first section's third-order response between its real pole and its pair depends on the follower's
bandwidth at the extremes, so the pole and biquad1's f0 move against each other at ss_cold. The fit
of that network is not unique there, and the whole-filter corner below is the figure that counts.
biquad2's Q moves from +3.6% at ss_cold to -4.6% at ff_hot with the amplifier's phase lag, which is
outside the +-2.5% that the plan allotted. Its effect on the corner partly cancels the RC spread,
because Q is high where the RC product is high.

Switches in the signal path
---------------------------

The mode-2 switches sit in series with C0, C1 and C2 in normal mode (``testmode``, small-signal Ron
at the operating point).

========  ==========  ==========  ==========
Corner    C0 (ohm)    C1 (ohm)    C2 (ohm)
========  ==========  ==========  ==========
tt        15.7        17.1        15.7
ss_cold   15.3        25.8        15.3
ff_hot    19.9        13.5        19.9
========  ==========  ==========  ==========

Against 2 kohm and a few pF, 25 ohm moves a pole by about 1%, and the switches' spread over the
corners stays within 0.6% of the corner.

Whole filter
------------

``ac`` with 5 fixed-seed mismatch samples at each corner:

========  ===================  ================  ===================
Corner    corner, nominal      corner, samples   peaking, samples
========  ===================  ================  ===================
tt        24.01 MHz            23.70 to 24.01    under 0.002 dB
ss_cold   21.57 MHz            21.26 to 21.56    under 0.001 dB
ff_hot    25.51 MHz            25.23 to 25.50    0 dB
========  ===================  ================  ===================

The corner spans 21.26 to 25.50 MHz over the lock's corners and samples, inside the specification's
20 to 31 MHz. It sits closer to the lower end, because biquad2's extracted wiring and the follower's
lag lower it at ss_cold, while the rise of Q at ss_cold and its fall at ff_hot narrow the span below
the RC product's 1.48. The crossings that the lock leaves out are recorded in
``doc/design_notes.rst`` under "Crossings".

At the grid's worst points
--------------------------

The same two block benches ran at the reference point and at the grid's worst points
(``signoff sim -j 2 pvt/grid.toml biquad1_block biquad2_block --corner ... --samples 0``, biquad2
extracted, after every filter resistor was lowered by 4.8%). The corner and the RC product are those
of ``doc/pvt.rst``.

========================  ======  ==========  ========  =======  ==========  =======  ==========
Point                     RC      pole (MHz)  bq1 f0    bq1 Q    bq2 f0      bq2 Q    corner
========================  ======  ==========  ========  =======  ==========  =======  ==========
reference (tt, 27 C)      1.000   24.09       25.82     0.648    24.71       1.582    24.66 MHz
ff, 1.62 V, 125 C, typ    1.094   30.25       19.72     0.625    21.36       1.441    20.42 MHz
sf, 1.62 V, -40 C, low    0.736   23.41       35.85     0.735    30.54       1.529    30.72 MHz
ss, 1.98 V, 125 C, high   1.304   24.49       18.49     0.657    19.72       1.620    20.08 MHz
fs, 1.62 V, -40 C, typ    0.973   25.21       27.61     0.605    25.42       1.545    24.92 MHz
ss, 1.62 V, 125 C, low    0.774   20.41       29.93     0.965    28.77       1.441    29.27 MHz
========================  ======  ==========  ========  =======  ==========  =======  ==========

The first section's fit splits its third-order response between the real pole and the pair
differently at each point, so its f0 and Q alone do not give its share. biquad2's pair follows the RC
product within a few percent at every point, with Q between 1.44 and 1.62. With ff transistors at
1.62 V and 125 C the first section's pair falls to 19.7 MHz where the RC product gives about 22.6 MHz,
because ssf_p's gain falls with M1's drain-induced barrier lowering, and that point sets the lowest
corner that the rule does not exempt. The spread of the corner over the processes at one supply,
temperature and passives corner is in ``doc/pvt.rst``, section "Active share of the corner".
