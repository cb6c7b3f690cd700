===============================================
Tsuru active-column readout: datasheet
===============================================

1 Design
========

Tsuru reads one column of a 3.3 V line-scan image sensor on IHP SG13G2.
Each pixel holds the PMOS input half of a unity-gain amplifier, an NMOS
reset to VRST, a PMOS row select on the source side and a 60 fF sense
capacitor beside its photodiode. The column foot completes the
amplifier as a two-stage Miller amplifier whose NMOS source follower drives
the 2 pF column line and feeds back to the foot's own PMOS half. The column
gain is set by loop gain, so the spread of pixel source-follower gain that
limits a 3T pixel does not appear.

A pseudo-differential sample-and-hold samples the signal level and then the
reset level of each row onto two 1 pF MIM capacitors through bootstrapped
NMOS switches, and two unity-gain buffers drive the next stage. The CDS
output is OUTR minus OUTS. A 1.2 V sequencer orders the phases, and each
channel has its own level shifter to AVDD.

1.1 Changes from the 0.35 um original
-------------------------------------

The design follows the p-channel voltage-amplifier pixel with an n-channel
reset of "Advanced output chains for CMOS image sensors based on an active
column sensor approach: a detailed comparison" (Sensors and Actuators A,
2004), section 2. It differs in four ways.

- Thick-oxide (sg13_hv) devices are used throughout the analog path, so the
  3.0 to 3.6 V supply leaves headroom for a 1.2 V sense-node range with the
  input pair, the follower and the bootstrapped gate stacked on it.
- A correlated double sampling stage is added, so the column amplifier's
  own offset and the pixel reset level cancel.
- The sampling switches are bootstrapped to a constant gate-source voltage,
  so the on-resistance stays low and the charge injection nearly equal over
  the input range.
- The loop is compensated against a full-height column: the pixels' drain
  bus is the high-impedance node, and the Miller capacitor is sized with
  that bus and the 2 pF line on the output.

2 Ports
=======

The column subcircuit (spice/column.sp) has the ports below.

============================  =========  ==========================================
Port                          Direction  Function
============================  =========  ==========================================
sense0 .. sense15             analog     pixel sense nodes, one photodiode each
rst0 .. rst15                 input      reset gates, driven to AVDD by the row drivers
sel0 .. sel15                 input      row selects, low (0 V) to select, AVDD to deselect
vrst                          input      reset level, 1.40 V at most
ibias                         input      bias current, 5 uA into the pin
shs, shr                      input      1.2 V sample phases from the sequencer
outs, outr                    output     held signal and reset levels
vddl                          supply     1.2 V logic supply
avdd                          supply     3.0 to 3.6 V analog supply
gnd                           supply     ground
============================  =========  ==========================================

2.1 Block ports that differ from the plan
-----------------------------------------

Four block port lists grew while the design was made. The column's own
ports are unchanged.

- col_amp has fb, the gate of the feedback PMOS, so that the loop can be
  broken by a Tian probe and the feedback can be taken at the far end of the
  column line. The column ties fb to col.
- bias has vwell, a copy of AVDD through about 1.65 MOhm and 10 pF (a corner
  near 10 kHz), and col_amp has the matching input. The n-wells of every
  pixel input and of the feedback PMOS sit on it, because with the wells on
  AVDD about 5 percent of the supply ripple reached the floating sense node
  (supply_ac bench on the first schematic, doc/design_failures.rst 1.3).
- pixel calls its well port nwell instead of avdd, since it ties nothing but
  the n-well of the input and select devices.
- level_shifter has rail, a supply about 30 mV under AVDD (10 kOhm feed,
  1.2 MOhm bleed, 1 pF) for every stage from the latch on and for the boot
  switch's release inverter, whose avdd port is named rail. Edge coupling
  lifts a high node a few millivolts over its supply for more than 1 ns, and
  at a 3.6 V supply that alone would pass the 3.6 V device limit.

The row select is a PMOS between ctail and the input device's source, so an
unselected input device has no channel to ctail and a selection no longer
kicks the sense node by the previous row's level. A select line is
therefore low while its row is read. The sensor's row drivers take it to
0 V to select and to AVDD otherwise, and the column foot's copy of the
select has its gate tied to ground.

3 Operating conditions
======================

The sign-off corners are listed below. Passive corners follow the
transistors.

=========  =======  ========  ======  =====
Corner     Process  AVDD (V)  T (C)   VDDL
=========  =======  ========  ======  =====
tt         tt       3.3       27      1.2
ss_hot     ss       3.0       105     1.08
ss_cold    ss       3.0       -40     1.08
ff_cold    ff       3.6       -40     1.32
=========  =======  ========  ======  =====

The kit rates HV gates at 3.3 V, while the supply reaches 3.6 V. Devices
that see the full supply therefore use L of at least 0.6 um (NMOS) and 0.5 um
(PMOS), and the excursion to 3.6 V (9 percent) is accepted on that basis.
The rejection run at ff_cold peaks at 3.65 V with its ripple, and the stress
figure is judged without ripple.

The sequencer runs at 20 MHz, 50 ticks to a 2.5 us row: SHS closes at tick
0 and opens at 20, RST is high from tick 22 to 33, SHR closes at 22 and
opens at 42, and the next stage reads OUTR minus OUTS from tick 42 to 50.

4 Results
=========

The figures below come from the whole ``signoff run signoff/tsuru.toml``
that ``.ci/run`` made in a clean clone, one run of every bench at each
corner, with the pixel, column foot and bias simulated as their extracted
layouts (capacitance only) and the sample-and-hold as its schematic. That
run ended SIGNOFF PASS. Gain spread and offset sigma need mismatch samples
and are given in section 4.1, the model's figures in section 4.5, and the
same benches on the schematic in section 4.6. The gain without mismatch is
the model bench's transistor run of the gain bench's three rows.

==============================  ==========  ========  ========  ========  ========
Figure, extracted leaves        Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
frame error (% FS)              3.0         0.221     0.289     0.195     0.176
full-scale swing (mV)           1200        1228      1232      1231      1225
five times full scale (mV)      1200        1268      1275      1278      1256
power (uW)                      400 at tt   313       275       278       360
power-up (us)                   printed     1.80      1.91      1.87      1.69
nonlinearity (% FS)             1.0         0.0029    0.0023    0.0035    0.0031
signal settling (us)            1.0         0.569     0.676     0.475     0.497
reset settling (us)             1.0         0.619     0.625     0.612     0.605
gain, no mismatch               0.98-1.01   0.9999    1.0002    0.9999    0.9999
rejection (dB)                  36          38.9      39.6      39.5      38.6
AVDD alone (dB)                 printed     48.4      50.3      53.3      45.5
row supply alone (dB)           printed     39.9      40.4      40.0      40.7
noise at 105 C (uV rms)         450         382       366       366       401
switch stress, 1 ns (V)         3.6         3.300     3.041     3.219     3.600
switch peak (V)                 3.7         3.329     3.045     3.294     3.644
column loop PM (deg)            45          80.1      79.0      88.3      79.6
column loop GM (dB)             10          17.1      18.6      14.8      15.8
buffer loop PM (deg)            45          58.8      60.0      65.1      56.2
buffer loop GM (dB)             10          33.1      36.1      30.0      30.3
stage-2 headroom (mV)           0           662       340       305       994
reset overshoot (mV)            printed     14.5      17.4      5.3       14.7
sense-node coupling (%)         1.0         0.19      0.15      0.12      0.25
VBOOT over 3.0 to 3.6 V (mV)    50          6.5       6.7       6.3       6.3
==============================  ==========  ========  ========  ========  ========

Every binding row above is met at every corner. The stretch rows are missed
for signal settling at ss_hot (0.68 us against 0.5 us), for reset settling
(0.61 to 0.63 us) and for rejection (38.6 to 39.6 dB against 46 dB). The
switch stress at ff_cold is the supply itself (3.5999 V at the IP's AVDD
pin, after the bench's 1 Ohm feed), so no node is held above AVDD. The
noise figure is an estimate from .noise plus kT/C, not a transient noise
run, and it counts the sampling switch's channel noise twice (in the
tracking path and in kT/C), which overstates it. The switch stress at
fast transistors, 105 C and 3.0 V, a crossing kept as a row, is 3.000 V.

The stress figure is the largest voltage across any terminal pair of a
sample-and-hold device held for 1 ns or more. The peak is the largest
instantaneous value of the same voltages, judged by a row of the project at
3.7 V, because an edge on a 3.6 V rail always overshoots it for a moment.

The plots below are drawn by ``make plots`` (tsuru/plots.py) from the tt
runs of the same sign-off run. The first shows row 2 of the frame, read at
full scale, with its two sample instants marked and the next stage's read
dotted. The second shows the ramp's ten reads against their straight line,
and the third how the held signal and reset samples approach their final
level after a full-scale step.

.. image:: row_waveforms.png

.. image:: ramp_nonlinearity.png

.. image:: settling.png

The noise density of the tracking path at the sampling capacitor, the same
after the CDS weighting of two samples 1.1 us apart, and that of one buffer
are plotted below, from the .noise run at tt and 105 C.

.. image:: noise_density.png

4.1 Mismatch
------------

Gain and offset over 20 mismatch samples at each corner are listed below,
from the whole ``signoff run signoff/tsuru.toml`` that ``.ci/run`` made in
a clean clone, with the extracted pixel, foot and bias. The offset is the dark output
after CDS of a row that follows a bright one, referred to its sense level
before selection, so it holds the selection kick and both buffers.

==============================  ==========  ========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
offset sigma (mV)               1.5         0.765     0.797     0.748     0.748
gain, mean + 3 sigma            1.01        1.0022    1.0023    1.0021    1.0022
gain, mean - 3 sigma            0.98        0.9972    0.9978    0.9972    0.9972
==============================  ==========  ========  ========  ========  ========

Single ``signoff sim`` runs of the same 20 samples, with the buffer and
sense voltages read at the sample instants, show that most of the offset
sigma is the static offset between the two buffers (0.78 to 0.84 mV on the
dark row) and that the selection kick adds 0.13 to 0.18 mV sigma. The
offset mean follows the selection kick (section 5.1).

The 300-sample record was made at ss_hot, the corner with the largest
20-sample offset sigma, by ``make mismatch MISMATCH_CORNERS=ss_hot`` with
the same extracted leaves. doc/mismatch.log holds its summary and every
sample's figures, and the plot below is drawn from it.

==============================  ==========  ==========
Figure, ss_hot, 300 samples     Limit       Result
==============================  ==========  ==========
offset sigma (mV)               1.5         0.827
gain, mean + 3 sigma            1.01        1.0029
gain, mean - 3 sigma            0.98        0.9975
gain, lowest and highest        printed     0.9975, 1.0024
offset, lowest and highest      printed     -1.14, 3.18 mV
selection kick sigma (mV)       printed     0.133
==============================  ==========  ==========

.. image:: mismatch.png

The offset sigma over 300 samples is 0.827 mV against 0.797 mV over the
20 samples that CI runs at the same corner, so the 20-sample figure is not
optimistic by more than its own spread.

4.2 Drawn core
--------------

The drawn core (col_amp, bias and pixels 0 and 1, from layout/core.tcl) is
clean in the kit's DRC deck and matches its schematic in LVS. Its own
configuration, signoff/core.toml, judges the column loop on the extracted
core with all 14 further pixels extracted too. The figures below come from
one ``signoff run signoff/core.toml``.

==============================  ==========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ff_cold
==============================  ==========  ========  ========  ========
column loop PM (deg)            45          79.8      78.7      79.2
column loop GM (dB)             printed     17.0      18.5      15.7
operating point (mV)            10          0.14      0.15      0.14
==============================  ==========  ========  ========  ========

The pixel is drawn at the 10 um pitch as a strip of 5 um by 10 um that
carries its length of every bus, with the 60 fF sense capacitor over it,
and 16 such pixels abut in a column. The photodiode, which the benches
model, takes the rest of the pitch. Each extracted pixel adds about 6.2 fF
to ctail and 5.2 fF to cdrain, and its sense node carries 3.5 fF of wiring.
The sense capacitor's plate covers 2.5 um of the photodiode's half of the
pitch. The LU.b and wide-line spacing rules are also measured on the core's
GDS by tsuru/rules.py, with no violation.

The drawn core is shown below (``make png``, layout/plot.py), with the two
pixels beside the column foot and the bias.

.. image:: core.png

4.3 Corner crossings
--------------------

The shortest bench of each block (vboot for the bias, loop_col for the
pixel and foot, loop_buf for the buffer, stress for the level shifter and
switch) was run once outside CI at the crossings that the operating ranges
allow, by make crossings from benches/crossings.toml, with the extracted
pixel, foot and bias. doc/crossings.log holds that run, failures included.

=============  =======  ========  ======  =========  ===============  ==========  ==========  ======
Crossing       Process  AVDD (V)  T (C)   Passives   Stress held (V)  Peak (V)    Column PM   Buf PM
=============  =======  ========  ======  =========  ===============  ==========  ==========  ======
ss_cold_3v6    ss       3.6       -40     wcs        3.5999           3.653       89.1        65.2
ff_hot_3v0     ff       3.0       105     bcs        2.9999 (rerun)   3.032       70.2        53.5
sf_cold        sf       3.3       -40     typ        3.2999           3.332       83.6        60.3
sf_hot         sf       3.3       105     typ        3.2999           3.321       74.5        56.8
fs_cold        fs       3.3       -40     typ        3.2999           3.337       84.8        61.2
fs_hot         fs       3.3       105     typ        3.2999           3.326       75.7        56.9
ss_hot_bcs     ss       3.0       105     bcs        3.0472 (rerun)   3.047       69.4        52.4
ff_cold_wcs    ff       3.6       -40     wcs        3.5999           3.648       91.0        65.7
=============  =======  ========  ======  =========  ===============  ==========  ==========  ======

Every row holds at every crossing. The stress bench stopped at ff_hot_3v0
and ss_hot_bcs in the logged run, because its light took pixel 0's node to
zero bias, where the kit's diode stalls the transient. The bench's lights
now fade out above 0.15 V, and the two figures marked rerun come from
``signoff sim benches/crossings.toml stress`` at those crossings after that
change. The lowest column-loop gain margin is 13.3 dB (ff_cold_wcs), and
VBOOT stays flat within 6.8 mV over 3.0 to 3.6 V at every crossing.

4.4 Sequencer
-------------

cds_sequencer (rtl/cds_sequencer.sv) holds a tick counter and a row
counter, and every output comes straight from a flip-flop. While rst_n is
low it selects row 0 and holds SHS, SHR, RST and hold low, and the first
clock edge after rst_n rises starts row 0 with a full signal phase. Its
checks are listed below, from ``signoff sim signoff/tsuru.toml sequencer
flow``.

==============================  ==========  ==========  ==============================================
Figure                          Limit       Result      Run
==============================  ==========  ==========  ==============================================
bench failures                  0           0           benches/logic/sequencer_tb.sv, Icarus, 25,212 phase checks over three frames, three mid-row resets and 32 CDS reads of the model
unknown outputs after reset     0           0           benches/logic/sequencer_reset_tb.sv, Icarus, every output bit at 1,707 clock edges
setup slack (ns)                0           39.12       stock OpenROAD flow (flow/), slow Liberty 1.08 V 125 C, 5 % derate
hold slack (ns)                 0           0.178       same run, fast Liberty 1.32 V -40 C, 5 % derate
routing violations              0           0           same run, detailed-route DRC and antenna check
==============================  ==========  ==========  ==============================================

The flow places the sequencer in a 100 um square core, because a smaller
core left no room for the power grid's TopMetal straps. Its GDS stays in
the build folder, and the flow's own LVS is not run.

4.5 Real-number model
---------------------

The real-number model (model/column_model.sv) follows the equations of the
blocks. Each pixel's sense node is reset to VRST less a fitted drop, and is
discharged by its photocurrent over the sense capacitance down to a clamp
where its photodiode is forward-biased. The foot maps the selected sense
node to the column line by a quadratic, settles it with one time constant
and separate slew limits up and down, and clips it at its floor. Each switch
tracks the column after an aperture delay and leaves a level-dependent
pedestal as it opens. An upward step beyond a knee leaves a further error
on the held sample, because the buffer is still settling from it when the
switch opens. The open switch passes a share of each column step and
droops. Each buffer maps the held sample by a quadratic and follows it with
one time constant and a slew limit. The CDS output is OUTR minus OUTS. The
parameters are listed below, with the fit at tt, which is also the model's
default.

==============  ===============================================  =========  ==========
Parameter       Meaning                                          Unit       tt fit
==============  ===============================================  =========  ==========
RESET_DROP      sense node below VRST after RST falls            V          8.56 mV
SENSE_CLAMP     sense node with its photodiode forward-biased    V          -0.42
FOOT_0..2       column line against sense node, quadratic        V, 1, 1/V  gain 0.99992
FOOT_TAU_NS     column settling time constant                    ns         34.6
FOOT_RISE       column slew up                                   V/us       5.22
FOOT_FALL       column slew down                                 V/us       6.02
COL_FLOOR       lowest column level                              V          -14 uV
APERTURE_NS     switch opening after its phase                   ns         1.94
SWITCH_TAU_NS   tracking time constant of switch and Cs          ns         6.23
PEDESTAL_0..2   held minus tracked level at opening, quadratic   V, 1, 1/V  -1.83 mV at 0.75 V
HOLD_MEMORY     held-sample error per volt of upward step        V/V        37 ppm
MEMORY_KNEE     upward step at which that error starts           V          0.985
FEEDTHROUGH     share of a column step reaching the held sample  1          -12 ppm
DROOP_0..1      held sample drift, linear in its level           V/us       -0.37 uV/us at 0.75 V
BUFFER_0..2     output against held sample, quadratic            V, 1, 1/V  gain 0.99999
BUFFER_TAU_NS   buffer time constant                             ns         30.9
BUFFER_SLEW     buffer slew                                      V/us       2.24
==============  ===============================================  =========  ==========

SENSE_CLAMP is taken from the column bench's row at five times full scale.
Every other parameter is fitted at each corner by the model bench
(tsuru/model.py) from a block run of the foot, with all 16 pixels, and one
sample-and-hold channel (benches/model/blocks.sp), whose sense node is
driven through 18 reads with the sequencer's phase timing, upward steps of
0.6 to 1.25 V and one read at -0.30 V for the floor. The model then runs
under the cds_sequencer RTL in Icarus, through a 256-step ramp of sense-node
swing from 5 mV to 1.245 V, one 16-row frame of mixed swings, and the gain
bench's three rows in their order. The bench runs the gain bench
(benches/gain.sp) on the transistors beside the block run, without mismatch,
and measures its gain as the gain bench does. gain_err_pct compares the
model's gain over the same three rows with it, and the model's ramp gain
against the same transistor gain is printed as well.

The figures below come from the same sign-off run as section 4, with the
pixel, foot and bias extracted and the sample-and-hold as its schematic.
The specification bounds the gain error at 0.2 %. The project also holds it
at 0.02 % (model_gain_resolution), and holds the fitted pedestal at tt
within 4 mV (model_pedestal), about twice the main switch's channel and
overlap charge over 1 pF. The transistor gains lie within 0.023 % of one,
so a model fixed at a gain of one would meet 0.02 % at three corners, and
the pedestal row is the one that catches a slip of a block.

==============================  ==========  ========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
gain, transistors (gain bench)  printed     0.99991   1.00023   0.99986   0.99990
gain, model, same three rows    printed     0.99989   1.00023   0.99986   0.99990
gain error (%)                  0.2         0.0020    0.0004    0.0001    0.0001
gain, model ramp                printed     0.99989   0.99991   0.99986   0.99991
ramp gain error (%)             printed     0.0028    0.0317    0.0001    0.0004
ramp nonlinearity (ppm FS)      printed     2.5       47.7      0.4       5.7
frame error, model (% FS)       printed     0.011     0.021     0.014     0.009
pedestal at 0.75 V (mV)         4 at tt     -1.83     -1.56     -1.87     -2.11
held error, 1.25 V step (uV)    printed     9.8       410       0.2       -3.3
largest fit residual (uV)       printed     14.3      71.0      8.0       5.6
==============================  ==========  ========  ========  ========  ========

The model's ramp, frame and fold-back are model figures. Its ramp gain
differs from its three-row gain at ss_hot because every read of the ramp
steps the outputs down, while the gain bench's dark row follows its
brightest (section 5.4). The planted fault boot_switch_width_digit
(tests/faults/) enters the main switch 10 um wide instead of 1 um. The
sign-off run caught it by model_pedestal, and a ``signoff sim`` of the
model bench on a patched copy at tt gave a pedestal of -14.8 mV.

Records too long for CI run on the model alone. ``make model-ramp`` runs
it at its tt parameters over 256 exposures from dark to twenty full scales
of a 40 us frame (doc/model_ramp.log). Inside full scale its 13 reads are
linear within 0.0002 % FS. The output saturates at 1.376 V and falls back
under the 1.2 V full scale at 15.4 full scales, because photocurrent keeps
discharging the sense node between RST falling and the reset sample. At
the column bench's five times full scale, about 9.3 full scales in the
record's units, the model reads 1.276 V against 1.256 to 1.278 V on the
transistors.

4.6 Schematic
-------------

The same benches were run with every block as its schematic, so the drawn
leaves' wiring is missing, with ``signoff sim signoff/tsuru.toml`` of every
analog bench at the four corners, ``--schematic --samples 0``. The table
below compares the main figures with section 4.

==============================  ==========  ========  ========  ========  ========
Figure, schematic               Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
frame error (% FS)              3.0         0.227     0.298     0.200     0.181
full-scale swing (mV)           1200        1227      1231      1230      1222
five times full scale (mV)      1200        1266      1273      1276      1254
nonlinearity (% FS)             1.0         0.0047    0.0019    0.0053    0.0049
signal settling (us)            1.0         0.408     0.670     0.419     0.490
reset settling (us)             1.0         0.619     0.615     0.608     0.605
gain, no mismatch               0.98-1.01   0.9999    1.0003    0.9999    0.9999
rejection (dB)                  36          38.9      39.8      39.9      38.6
noise at 105 C (uV rms)         450         374       358       358       393
switch stress, 1 ns (V)         3.6         3.300     3.027     3.218     3.600
column loop PM (deg)            45          84.1      82.9      91.0      83.7
buffer loop PM (deg)            45          58.8      60.0      65.1      56.2
selection kick, dark (mV)       printed     -10.3     -3.7      -10.6     -13.2
sense-node coupling (%)         1.0         0.19      0.15      0.12      0.25
==============================  ==========  ========  ========  ========  ========

The selection kick moves most between the two (-10.3 mV on the schematic
against -3.7 mV extracted at tt), and the offset row is judged with the kick
in it. The column loop has 3 to 4 degrees less phase margin with the
extracted buses. The other figures move by less than their margin.

4.7 Core extraction against joined leaves
-----------------------------------------

Before every bench moved to the core's extraction, the ramp, settle and
rejection benches were run at ss_hot and ff_cold on both netlists with the
benches of that time: the pixel, column foot and bias each extracted alone
and joined by ideal nets (commit aa0bf78), and the core with its sixteen
pixels extracted as one cell, its 14 Metal3 tracks and Metal4 straps
included (commit 170f1e8, with the settle bench probing the core's stage-2
node). Each is one ``signoff sim signoff/tsuru.toml ramp settle psrr
--corner ss_hot,ff_cold`` on that commit, the sample-and-hold schematic in
both. The figures are listed below.

==============================  ==========  ==========  ==========  ==========
Figure                          ss_hot      ss_hot      ff_cold     ff_cold
                                leaves      core        leaves      core
==============================  ==========  ==========  ==========  ==========
nonlinearity (% FS)             0.0023      0.0023      0.0031      0.0031
signal settling (us)            0.676       0.676       0.497       0.498
reset settling (us)             0.625       0.626       0.605       0.605
stage-2 headroom (mV)           340         339         994         993
rejection (dB)                  39.56       39.11       38.64       38.26
AVDD alone (dB)                 50.30       50.19       45.51       45.48
row supply alone (dB)           40.43       39.89       40.73       40.23
==============================  ==========  ==========  ==========  ==========

The core's routing costs 0.4 to 0.5 dB of rejection, almost all of it on the
row-supply path, and moves nonlinearity and settling by less than their
last printed digit. The row kept 2.3 dB of margin on the core, so the
layout was not changed for it.

5 Behaviour to note
===================

5.1 Selection kick
------------------

An unselected input device has its source cut from ctail by the select, so
its channel is only the charge of an off device. When its row is selected,
the inner node between select and input jumps to ctail and the sense node
follows by a small share of that step. The gain bench prints the kick of
the dark row and the selection factor k, the kick over the step of the
inner node, for each sample. Over the 300 samples at ss_hot the kick is
0.75 to 1.63 mV (sigma 0.133 mV) and k is 0.0004 to 0.0014 (section 4.1),
and on the schematic the kick is -3.7 to -13.2 mV over the four corners
(section 4.6). Single ``signoff sim`` runs of the gain bench without
mismatch on the same extracted pixel gave k of 0.0009 (ss_hot) to 0.0086
(ss_cold and ff_cold) and a dark kick of -5.2 to 1.2 mV. The readout is
judged from the sense node on, so the kick adds a dark offset of a few millivolts, and its
mismatch is part of the residual offset. A signal sample therefore reads
the sense node scaled by 1/(1 - k), which differs from one by under one
percent.

5.2 Full scale and beyond
-------------------------

The column bench reads row 2 at full scale and exposes row 4 at five times
full scale. The full-scale row swings 1.225 to 1.232 V at its samples and
reads 2.1 to 3.5 mV high, 0.29 % FS at most, because the bottom of the range
is where the input device and the switch work hardest. The overexposed row's
sense node runs past zero and sits at about -0.42 V on its forward-biased
photodiode when the signal is sampled. Its CDS output is 1.256 to 1.278 V, so
it reads as a full-scale pixel, and the row after it reads within 2.2 mV
(``signoff sim signoff/tsuru.toml column`` at the four corners, extracted
leaves). The row overexposed_output holds that output at 1.2 V or more.

Photocurrent flows between RST falling and the reset sample, so the
effective exposure is 0.45 us shorter than the frame and the reset sample of
a bright pixel is taken from a node that is already falling. Once that droop
exceeds the margin between the clipped signal sample and full scale, the CDS
output falls back toward black, as in any 3T pixel read signal-first. An
anti-eclipse clamp is the first mode to add.

5.3 Sense node and supply ripple
--------------------------------

The floating sense node keeps the ripple it held at its last RST fall, both
through the pixel's well and through the reset gate, whose high level is the
analog supply. The CDS error of a row is therefore the sum of a term set by
the ripple phase at the sampling and a term set by the phase at the
previous reset. The rejection bench runs two groups whose previous resets
lie a quarter of the ripple period apart, each reading four rows a quarter
period apart, with the ripple on AVDD and the row-driver supply together.
A least-squares fit of both terms gives their amplitudes, and the worst
error is their sum. AVDD alone is run and printed too, and the row supply
alone is taken as the difference of the two, since the paths add.

The plot below shows the CDS error of the eight judged rows at tt against
the ripple phase at the signal sample, for both previous-reset groups, with
the two-term fit and the worst error that it gives (``make plots``, from the
tt run of the sign-off run of section 4).

.. image:: rejection.png

5.4 Buffer slew and the next sample
-----------------------------------

Each buffer slews at about 2 V/us at ss_hot. Its input is the sampling
capacitor, so the held sample follows part of the buffer's remaining error
when the switch opens (about a fifth of it in the model bench's block run at
ss_hot). An upward step of 1.2 V, a dark row after a bright one, takes most
of the signal phase at ss_hot and ends with an overshoot, and in that block
run the sample is held
0.28 mV high and reads 0.32 mV high at the output (0.027 % of full scale).
At the other corners the same step leaves under 15 uV. These are
transistor figures of the block run (extracted pixels and foot, schematic
sample-and-hold) in ``signoff sim signoff/tsuru.toml model``. The gain bench reads
its dark row right after its brightest, so its gain at ss_hot (1.0002 in
section 4) is about 0.03 % above the gain of a ramp whose reads step the
outputs only down. The model carries the effect as HOLD_MEMORY above
MEMORY_KNEE (section 4.5).
