===============================================
Tsuru active-column readout: datasheet
===============================================

1 Design
========

Tsuru reads one column of a 3.3 V line-scan image sensor on IHP SG13G2.
Each 10 um pixel holds its n+ photodiode, the PMOS input half of a
unity-gain amplifier, an NMOS reset to VRST, a PMOS row select on the source
side and a 53 fF sense capacitor. The column foot completes the amplifier
as a two-stage Miller amplifier whose NMOS source follower drives the 2 pF
column line and feeds back to the foot's own PMOS half, drawn as a copy of
the pixel. The column gain is set by loop gain, so the spread of pixel
source-follower gain that limits a 3T pixel does not appear.

A pseudo-differential sample-and-hold samples the signal level and then the
reset level of each row onto two 1 pF MIM capacitors through bootstrapped
NMOS switches, and two unity-gain buffers drive the next stage. The CDS
output is OUTR minus OUTS. A 1.2 V sequencer orders the phases, and each
channel has its own level shifter to AVDD.

Light far past full scale is handled in the pixel and on the column line.
Between resets a reset line rests at vab, a replica of the reset device's
threshold that the bias makes, so an overexposed sense node is held by its
own reset device near -0.06 V instead of forward-biasing its junctions
(anti-blooming). Through the reset phase a follower clamp on the column
line keeps the reset sample from falling more than 0.11 to 0.14 V under
VRST, so a pixel that discharges before its reset sample still reads full
scale instead of black (anti-eclipse). At all other times a second, wider
follower holds the line no lower than about 22 mV, so the signal sample of
such a pixel stays inside the buffers' input range and the buffer is not
left at its rail for the next row.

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
sense0 .. sense15             analog     pixel sense nodes, where the benches apply the photocurrent
rst0 .. rst15                 input      reset gates, AVDD to reset, vab otherwise, 60 to 70 ns fall
sel0 .. sel15                 input      row selects, low (0 V) to select, AVDD to deselect
vrst                          input      reset level, 1.40 V at most
ibias                         input      bias current, 5 uA into the pin
vab                           output     anti-blooming level for the reset lines' low rail
shs, shr                      input      1.2 V sample phases from the sequencer
outs, outr                    output     held signal and reset levels, into the next stage's 0.5 pF
vddl                          supply     1.2 V logic supply
avdd                          supply     3.0 to 3.6 V analog supply
gnd                           supply     ground
============================  =========  ==========================================

The row drivers belong to the sensor, and two requirements hold for the
reset lines. Their low level is vab (0.34 to 0.66 V from fast and hot to
slow and cold in a DC run of the replica alone on the schematic, buffered
by the sensor at no load on the pin), so that an overexposed pixel's reset
device carries its photocurrent from VRST. Their fall from AVDD to vab takes
60 to 70 ns, because over a slow fall the reset device's channel charge
drains back to VRST and less of the row supply's ripple is left on the
sense node. A 2 ns fall gave 34.8 dB of rejection at tt on the drawn pixel
against 38.8 dB with 60 ns (single ``signoff sim`` runs of the psrr bench
on commit e7609ec and on the tree that became 37adf7f, section 5.3), and
70 ns plus
80 ns still fits before SHR opens in a row half as long. Every bench drives
the reset lines with the 60 ns fall, the fastest that the requirement
allows, and with the row supply's full ripple on their high level.

2.1 Block ports that differ from the plan
-----------------------------------------

Several block port lists grew while the design was made. The column
gained the vab output.

- The core has fb, the gate of the feedback PMOS, so that the loop can be
  broken by a Tian probe and the feedback can be taken at the far end of the
  column line. The column ties fb to col. The feedback PMOS and its select
  are a copy of the pixel (sense node on fb, select and reset on ground,
  drain on the mirror node) at the foot of the column, so col_amp has the
  mirror port instead of fb and vwell.
- bias has vwell, a copy of AVDD through about 1.65 MOhm and 10 pF (a corner
  near 10 kHz). The n-wells of every pixel input and of the feedback copy sit
  on it, because with the wells on AVDD about 5 percent of the supply ripple
  reached the floating sense node (supply_ac bench on the first schematic,
  doc/design_failures.rst 1.3). bias also has vab, and the core passes it on.
- pixel calls its well port nwell instead of avdd, since it ties nothing but
  the n-well of the input and select devices, and holds its photodiode.
- sh_channel has clk, its level-shifted phase, which the reset channel
  lends to eclipse_clamp (col clk vrst vbp vbn avdd gnd), a block of its own
  on the column line that also holds the line's signal floor.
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
that ``.ci/run`` made in a clean clone (section 6), one run of every bench
at each corner, with the drawn core (sixteen pixels between dummies, the
feedback copy, column foot and bias) simulated as one extraction,
capacitance only with its routing, and the sample-and-hold and the eclipse
clamp as their schematics. That run ended SIGNOFF PASS. Gain spread
and offset sigma need mismatch samples and are given in section 4.1, the
model's figures in section 4.5, and the same benches on the schematic in
section 4.6. The gain without mismatch is the model bench's transistor run
of the gain bench's three rows.

====================================  ==========  ========  ========  ========  ========
Figure, extracted core                Limit       tt        ss_hot    ss_cold   ff_cold
====================================  ==========  ========  ========  ========  ========
frame error (% FS)                    3.0         0.329     0.430     0.289     0.275
largest swing (mV)                    1200        1248      1253      1249      1248
5 and 20 x full scale (mV)            1200        1256      1233      1264      1272
lowest sense node (mV)                -200        -60       -80       -44       -43
dark row right after them (% FS)      0.1         0.0095    0.066     0.0020    0.0007
rows next to them (% FS)              1.5         0.329     0.430     0.289     0.275
same pixels, next frame (% FS)        1.5         0.002     0.008     0.006     0.005
well under AVDD (mV)                  15          9.0       9.1       8.8       9.0
power (uW)                            400 at tt   321       281       285       370
power-up (us)                         printed     1.80      1.90      1.88      1.69
nonlinearity (% FS)                   1.0         0.0044    0.0033    0.0051    0.0047
signal settling, column falling (us)  1.0         0.575     0.672     0.508     0.500
reset settling (us)                   1.0         0.664     0.663     0.651     0.649
gain, no mismatch                     0.98-1.01   0.9999    1.0002    0.9998    0.9999
rejection, worst level (dB)           36          38.97     40.18     40.32     38.63
rejection, dark rows (dB)             printed     38.97     40.18     40.32     38.91
rejection, mid-scale (dB)             printed     40.32     40.76     40.91     38.63
rejection, full scale (dB)            printed     39.25     40.65     41.13     38.80
noise at 105 C (uV rms)               450         367       352       352       385
Cs in the noise run (fF)              printed     1004      1105      1105      904
noise, tracking path (uV)             printed     262       252       252       274
noise, two buffers (uV)               printed     235       225       225       247
noise, kT/C of both Cs (uV)           printed     102       97        97        108
noise, switch share / 2kT/Cs          0.5 to 2    0.675     0.683     0.683     0.667
switch stress, 1 ns (V)               3.6         3.300     3.023     3.222     3.600
switch peak (V)                       3.7         3.328     3.042     3.305     3.644
column loop PM (deg)                  45          80.3      79.2      88.6      80.0
column loop GM (dB)                   10          17.7      19.3      15.5      16.4
buffer loop PM (deg)                  45          58.8      60.0      65.1      56.2
buffer loop GM (dB)                   10          33.1      36.1      30.0      30.3
stage-2 headroom (mV)                 0           715       402       327       1045
reset overshoot (mV)                  printed     4.3       4.0       2.9       4.1
sense-node coupling (%)               1.0         0.25      0.21      0.17      0.34
VBOOT over 3.0 to 3.6 V (mV)          50          6.5       6.7       6.3       6.3
====================================  ==========  ========  ========  ========  ========

Every binding row above is met at every corner. The signal settling in the
table is that of a column falling by a full scale, the step of the settle
bench. The stretch rows are missed for signal settling, where a dark row
after a bright one settles later than the falling step in the table
(section 5.4), for reset settling (0.65 to 0.66 us) and for rejection (38.6
to 40.3 dB against 46 dB). The dark rows set the rejection figure at tt,
ss_hot and ss_cold, and the mid-scale rows at ff_cold, 0.28 dB under its
dark rows. The rows at five and twenty times full scale, the dark rows read
right after them, their other neighbours and the next frame are described
in section 5.2. The switch stress at ff_cold is the supply itself (3.5999 V
at the IP's AVDD pin, after the bench's 1 Ohm feed), so no node is held
above AVDD. The noise figure is an estimate from .noise plus kT/C, not a
transient noise run. Its tracking part is taken at the sampling capacitor
of the real signal channel (level shifter, boot switch, Cs and buffer)
tracking pixel 0 through the column, with the battery's charge set at DC to
VBOOT through a noiseless 1 GOhm. Its kT/C uses the capacitance of that Cs
instance as the run evaluates it at the corner and 105 C, and every part is
divided by the column gain measured in the same run (the buffers' part also
by the buffer's own gain). The estimate fails when the switch's own CDS-
weighted share lies outside half to twice 2kT/Cs. It counts the switch's
channel noise twice (in the tracking path and in kT/C), which overstates
it. The switch stress at fast transistors, 105 C and 3.0 V, a crossing kept
as a row, is 3.000 V.

The stress figure is the largest voltage across any terminal pair of a
sample-and-hold device held for 1 ns or more. The peak is the largest
instantaneous value of the same voltages, judged by a row of the project at
3.7 V, because an edge on a 3.6 V rail always overshoots it for a moment.

The plots below are drawn by ``make plots`` (tsuru/plots.py) from the tt
runs of the same sign-off run. The first shows row 3 of the frame, read at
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
from the whole ``signoff run signoff/tsuru.toml`` of the clean-clone CI run
(section 6), on the core's extraction. The offset is the dark output
after CDS of a row that follows a bright one, referred to its sense level
before selection, so it holds the selection kick and both buffers.

==============================  ==========  ========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
offset sigma (mV)               1.5         0.908     0.983     0.889     0.884
gain, mean + 3 sigma            1.01        1.0024    1.0029    1.0024    1.0024
gain, mean - 3 sigma            0.98        0.9971    0.9973    0.9971    0.9970
==============================  ==========  ========  ========  ========  ========

The offset sigma is 0.88 to 0.98 mV against 0.78 to 0.80 mV on the
previous core, and its parts were not separated in a run. The offset mean
is -15.4, -8.5, -14.2 and -18.5 mV (tt, ss_hot, ss_cold, ff_cold), against
about -3 mV before. The select line of the row before runs 0.72 um from the
next pixel's sense wiring and couples 0.19 fF to it (section 4.2), which
over 74 fF and a 3.3 V swing accounts for about 8 mV of it, an estimate.
That line is low while the gain bench takes the dark pixel's reference
level, during the bright row before it, and high at both of its samples,
so it moves the bench's reference and not a frame's image, where the line
is high at the pixel's reset and at its next signal sample alike.

The 300-sample record was made at ss_hot, the corner with the largest
20-sample offset sigma, by ``make mismatch MISMATCH_CORNERS=ss_hot`` on
commit 2e081d2, with the pixel, foot and bias extracted apart and the gain
bench of that time, which started from a power-up. It has not been rerun on
the core's extraction. doc/mismatch.log holds its summary and every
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
20 samples that CI ran at the same corner on the same commit, so the
20-sample figure was not optimistic by more than its own spread.

4.2 Drawn core
--------------

The drawn core (layout/core.tcl) holds a column of pixels drawn from one
10 um pixel cell, with the column foot and the bias beside its foot. Its
extraction is the only drawn netlist that the benches of signoff/tsuru.toml
simulate, so each bench's netlist holds no separate pixel, col_amp or bias
definition. Its own configuration, signoff/core.toml, holds the pixel, a 16
by 3 pixel array, the foot, the bias and the core to DRC and LVS, and judges
the column loop on the extracted core.

The pixel (layout/pixel.tcl) is a 10 x 10 um cell that tiles by abutment.
Its photodiode is the kit's dantenna, N+ on the substrate, of 6.28 x 4.52 um
(28.4 um2) at the lower left of the cell. That is a fill factor of 28.4 %,
against 30 % for the 7 um pixel of the 0.35 um original. Nothing is drawn
over the photodiode but its own Metal1 contact at its upper right corner
(0.07 um2), and every n-well keeps 0.62 um (NW.d1) from the photodiodes of
the cell and of its neighbours. The input device stands to the right of the
photodiode, with the two select units above it in the same n-well, and the
reset device and the sense capacitor fill the upper band of the cell.

The sense capacitor is a cap_cmim of 8.54 x 3.8 um over the upper band,
49 fF of plate and about 53 fF with its edge. The 60 fF aimed at (a 6.32 um
square) does not fit, because the capacitor's Metal5 must stay clear of the
photodiode. That leaves a band 5 um high, of which the 0.6 um enclosure of
the MIM takes 1.2 um, so the plate is made as wide as the cell allows
instead. The schematic and the extracted netlists carry the drawn 53 fF.

The row lines cross the cell on Metal3, rst at y 6.2 um and sel at y
9.28 um, and abutted pixels join them along a row. Five Metal4 buses run
from the bottom edge to the top edge beside the photodiode, vrst, gnd,
nwell, ctail and cdrain from left to right at x 6.8 to 9.55 um, with the
sense node's landing in a lane between vrst and gnd. The capacitor's bottom
plate is tied to the gnd bus. A p+ strip on gnd, 0.3 um wide and 4.2 um
long, stands as a guard between the reset device's N+ and the n-well, and
it is the cell's only substrate tie. The feedback copy (pixel_feedback) is
the same cell with its cdrain bus stopped 0.3 um below the top edge.

The pixel array (pixel_array, spice/pixel_array.sp) has 16 rows of three
abutted pixels, so that its middle pixels have neighbours on all four
sides. Each row shares rst and sel, each column keeps its own ctail and
cdrain, and vrst, nwell and gnd are strapped below the array on Metal3. It
measures 30 x 162.35 um with the straps.

The core's column stands at its left and holds, bottom up, a dummy pixel,
the feedback copy, pixels 0 to 15 and a dummy on top, 19 cells or 190 um.
The copy is the foot's PMOS half. Its sense node is the fb port, its select
and reset are on gnd, and its drain bus is the foot's mirror node. Because
the copy's cdrain bus stops short, pixel 0's drain bus leaves on Metal5 and
drops on Metal4 to the cdrain track beside the column. Both dummies have
reset and select on avdd, which holds their sense nodes at VRST with the
select off, and the foot dummy's drain is on the mirror bus with the copy's.
The copy and pixels 0 and 15 thus have a pixel cell above and below. The
core's column has no pixels to its left and right, because 36 more dummy
pixels in every bench's extraction would cost more CPU than the budget
leaves; the array's middle pixel below shows what side neighbours add. The rows
of the dummies are strapped to avdd and those of the copy to gnd on Metal4
at the column's left. The foot (col_amp) and the bias stand beside the
column's foot over a channel with a Metal3 track for each of the 15 nets
they share with the column, and the column's buses run down through the
foot dummy to their tracks on Metal4. The core measures 369.3 x 201.95 um.
The fb port is not joined to col inside the core. spice/column.sp joins
them, and the loop bench breaks the loop there.

The checks of the drawn cells are listed below, from commit 6338f62, whose
layout the CI run of section 6 built unchanged. DRC and
LVS come from ``signoff run signoff/core.toml --only drc,lvs``, and the
LU.b and wide-line spacing counts from ``python3 -m tsuru.rules`` on each
cell's GDS.

==============================  ==========  ========================  ==========  ==========
Cell                            DRC         LVS, matched              LU.b        wide lines
==============================  ==========  ========================  ==========  ==========
pixel                           clean       5 devices, 8 ports        0           0
pixel_array                     clean       240 devices, 89 ports     0           0
core                            clean       132 devices, 63 ports     0           0
==============================  ==========  ========================  ==========  ==========

The column loop is judged on the extracted core by signoff/core.toml,
through pixel 0 and the feedback copy. The figures below come from the
``signoff run signoff/core.toml`` of the clean-clone CI run of section 6.

==============================  ==========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ff_cold
==============================  ==========  ========  ========  ========
column loop PM (deg)            45          80.3      79.2      80.0
column loop GM (dB)             printed     17.7      19.3      16.4
operating point (mV)            10          0.14      0.15      0.14
==============================  ==========  ========  ========  ========

The wiring capacitance of the input halves is listed below in fF, for
pixels 0 and 7 and the feedback copy of the core and for the middle pixel
(row 7, column 1) of the pixel array. It comes from the extraction of
commit 6338f62 by ``make halves``, which runs ``signoff extract
signoff/core.toml core pixel_array`` and then ``python3 -m tsuru.halves``.
Each figure is extracted wiring only, the sum of the coupling capacitances
on the net with gnd included. The devices, the photodiode and the sense
capacitor come from their models and are not in it. Other row lines are
the rst and sel nets of other cells, avdd among them because it carries the
dummies' lines, and the cdrain bus of the core holds pixels 0 to 15 and the
top dummy.

==============================  ==========  ==========  ==========  ==========
Figure (fF)                     pixel 0     pixel 7     copy        array 7,1
==============================  ==========  ==========  ==========  ==========
gate net                        sense0      sense7      fb          sense_7_1
gate, total                     3.825       3.823       3.848       4.025
gate to gnd                     1.814       1.617       1.833       1.446
gate to source                  0.532       0.532       0.532       0.532
gate to vwell (nwell)           0.476       0.476       0.476       0.488
gate to vrst                    0.464       0.464       0.464       0.464
gate to rst                     0.135       0.135       on gnd      0.135
gate to sel                     0.029       0.029       on gnd      0.029
gate to ctail                   0.054       0.054       0.054       0.054
gate to its drain bus           0.090       0.088       0.087       0.088
gate to other sense nodes       0.174       0.174       0.174       0.396
gate to other row lines         0.048       0.245       0.202       0.197
gate to other nets              0.010       0.010       0.026       0.195
source, total                   3.660       3.659       3.662       3.659
drain bus                       cdrain      cdrain      mirror      cdrain_1
drain bus, total                111.785     111.785     38.381      55.977
input devices on the bus        17          17          2           16
drain bus per input device      6.576       6.576       19.190      3.499
ctail bus, total                155.774     155.774     155.774     109.067
ctail bus per pixel             8.199       8.199       8.199       6.817
==============================  ==========  ==========  ==========  ==========

The fb net holds only the copy's own sense node, because the core leaves fb
apart from col. The column line's wiring inside the core is on col
(40.8 fF) and joins fb at the level above. The copy's gate net is within
0.03 fF of a pixel's, and its couplings to its source, vwell, vrst, ctail
and its own drain bus agree with a pixel's to within 0.003 fF. What differs
is the row lines of the cell below. Pixel 7's gate couples 0.19 fF to sel6,
the select line of the row below, 0.72 um under the cell's bottom edge.
Below pixel 0 the copy's select is on gnd, so pixel 0 has that coupling in
its gnd figure, and below the copy the foot dummy's lines are on avdd, which
also carries the strap at the column's left (0.05 fF on every pixel).

In the array, the middle pixel's gate couples 0.40 fF to the sense nodes
around it (0.11 fF to each side, 0.09 fF above and below) against 0.17 fF
in the core's column. It also couples 0.17 fF to cdrain_0, the drain bus of
the column to its left, whose Metal4 runs 0.3 um from the cell's left edge
beside the photodiode. That is about twice its coupling to its own drain
bus.

The source node carries 3.66 fF in every case. The drain bus figures hold
different wiring. In the array each column's cdrain runs through its 16
pixels and no further, so its 3.50 fF per pixel is the bus's own load. In
the core, cdrain also carries the Metal5 hop from pixel 0, its track and
the foot's wiring of the Miller node, so about 52 fF of its 111.8 fF lies
outside the 17 cells on it if each cell adds what an array pixel adds. The
mirror bus holds the copy and the foot dummy, and most of its 38.4 fF is
the foot's mirror wiring and its track.

The pixel is shown below as drawn, from the GDS of commit 6338f62
(``make png``, layout/plot.py at 600 x 600 pixels), with the photodiode at
the lower left and the sense capacitor over the upper band.

.. image:: pixel.png

The pixel array is shown below from the same GDS (layout/plot.py at 320 x
1500 pixels), row 0 at the bottom and the straps below it.

.. image:: pixel_array.png

The core is shown below from the same GDS (layout/plot.py at 1400 x 780
pixels), with the column at the left and the foot and the bias beside its
foot.

.. image:: core.png

4.3 Corner crossings
--------------------

The shortest bench of each block (vboot for the bias, loop_col for the
pixel and foot, loop_buf for the buffer, stress for the level shifter and
switch) was run once outside CI at the crossings that the operating ranges
allow, by make crossings from benches/crossings.toml on commit 43b5460,
with the pixel, foot and bias extracted apart. doc/crossings.log holds that
run, failures included. It has not been rerun on the core's extraction.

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
checks are listed below, from the CI run of section 6. The check counts
come from one ``signoff sim signoff/tsuru.toml sequencer`` on commit
23c1821, with the same RTL and benches.

==============================  ==========  ==========  ==============================================
Figure                          Limit       Result      Run
==============================  ==========  ==========  ==============================================
bench failures                  0           0           benches/logic/sequencer_tb.sv, Icarus, 25,212 phase checks over three frames, three mid-row resets and 32 CDS reads of the model
unknown outputs after reset     0           0           benches/logic/sequencer_reset_tb.sv, Icarus, every output bit at 1,707 clock edges
setup slack (ns)                0           39.12       stock OpenROAD flow (flow/), worst of slow Liberty 1.08 V 125 C (39.12) and fast 1.32 V -40 C (39.63), 5 % derate
hold slack (ns)                 0           0.178       same run, worst of fast (0.178) and slow (0.431), 5 % derate
routing violations              0           0           same run, detailed-route DRC and antenna check
==============================  ==========  ==========  ==============================================

The flow places the sequencer in a 100 um square core, because a smaller
core left no room for the power grid's TopMetal straps. Its GDS stays in
the build folder, and the flow's own LVS is not run.

4.5 Real-number model
---------------------

The real-number model (model/column_model.sv) follows the equations of the
blocks. Each pixel's sense node is reset to VRST less a fitted drop, and is
discharged by its photocurrent over the sense capacitance. While its reset
line rests at vab, its reset device feeds it BLOOM_CURRENT exp(-v /
BLOOM_SLOPE) from VRST, so an overexposed node settles where that current
equals the light. The foot maps the selected sense node to the column line
by a quadratic, settles it with one time constant and separate slew limits
up and down, and clips it at its signal floor. From SHR closing until
ECLIPSE_HOLD_NS after it opens, the column's target is held at or above
ECLIPSE_FLOOR. Each switch tracks the column after an aperture delay and
leaves a level-dependent pedestal as it opens. An upward step beyond a knee
leaves a further error on the held sample, because the buffer is still
settling from it when the switch opens. The open switch passes a share of
each column step and droops. Each buffer maps the held sample by a
quadratic and follows it with one time constant and a slew limit. The CDS
output is OUTR minus OUTS. The parameters are listed below, with the fit at
tt of the CI run of section 6. The model's default parameters in
model/column_model.sv were written from the tt fit of one ``signoff sim``
run of the model bench on commit a70cb4c, whose block run is that of the
CI run. They equal the CI run's tt fit above.

================  ===============================================  =========  ====================
Parameter         Meaning                                          Unit       tt fit
================  ===============================================  =========  ====================
RESET_DROP        sense node below VRST after RST falls            V          6.98 mV
BLOOM_CURRENT     reset device's current into a node at 0 V        A          5.03 nA
BLOOM_SLOPE       its fall per e-fold of the node's rise           V          26.8 mV
ECLIPSE_FLOOR     lowest column level while the clamp is enabled   V          1.279
ECLIPSE_HOLD_NS   clamp enabled past SHR opening                   ns         81.9
FOOT_0..2         column line against sense node, quadratic        V, 1, 1/V  gain 0.99991
FOOT_TAU_NS       column settling time constant                    ns         32.5
FOOT_RISE         column slew up                                   V/us       5.20
FOOT_FALL         column slew down                                 V/us       5.85
COL_FLOOR         lowest column level, the signal floor            V          23.4 mV
APERTURE_NS       switch opening after its phase                   ns         1.94
SWITCH_TAU_NS     tracking time constant of switch and Cs          ns         5.98
PEDESTAL_0..2     held minus tracked level at opening, quadratic   V, 1, 1/V  -1.83 mV at 0.75 V
HOLD_MEMORY       held-sample error per volt of upward step        V/V        29 ppm
MEMORY_KNEE       upward step at which that error starts           V          0.910
FEEDTHROUGH       share of a column step reaching the held sample  1          -11 ppm
DROOP_0..1        held sample drift, linear in its level           V/us       -2.42 uV/us at 0.75 V
BUFFER_0..2       output against held sample, quadratic            V, 1, 1/V  gain 0.99999
BUFFER_TAU_NS     buffer time constant                             ns         29.5
BUFFER_SLEW       buffer slew                                      V/us       2.24
================  ===============================================  =========  ====================

Every parameter is fitted at each corner by the model bench
(tsuru/model.py) from a block run of the drawn core and one
sample-and-hold channel with the eclipse clamp (benches/model/blocks.sp).
Its sense node 0 is driven through 18 reads with the sequencer's phase
timing, upward steps of 0.6 to 1.25 V and one read at -0.30 V for the floor,
during which the clamp is enabled for 0.6 us. Pixels 2 to 4 are lit at 20,
5 and 2 times the full-scale photocurrent with their reset lines at vab,
and the fit takes BLOOM_CURRENT and BLOOM_SLOPE from the three levels where
their reset devices carry the light. The model then runs
under the cds_sequencer RTL in Icarus, through a 256-step ramp of sense-node
swing from 5 mV to 1.245 V, one 16-row frame of mixed swings, and the gain
bench's three rows in their order. The bench runs the gain bench
(benches/gain.sp) on the transistors beside the block run, without mismatch,
and measures its gain as the gain bench does. gain_err_pct compares the
model's gain over the same three rows with it, and the model's ramp gain
against the same transistor gain is printed as well.

The figures below come from the same sign-off run as section 4, with the
core extracted and the sample-and-hold as its schematic. The transistor
gain comes from the gain bench's settled run, which reads a dark row first
(section 6.1).
The specification bounds the gain error at 0.2 %. The project also holds it
at 0.02 % (model_gain_resolution), and holds the fitted pedestal at tt
within 4 mV (model_pedestal), about twice the main switch's channel and
overlap charge over 1 pF. The transistor gains lie within 0.021 % of one,
so a model fixed at a gain of one would meet 0.02 % at every corner, and
the pedestal row is the one that catches a slip of a block.

==============================  ==========  ========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
gain, transistors (gain bench)  printed     0.99989   1.00021   0.99983   0.99986
gain, model, same three rows    printed     0.99988   1.00024   0.99985   0.99989
gain error (%)                  0.2         0.0013    0.0030    0.0019    0.0029
gain, model ramp                printed     0.99987   0.99991   0.99985   0.99989
ramp gain error (%)             printed     0.0027    0.0304    0.0017    0.0030
ramp nonlinearity (ppm FS)      printed     7.3       92.7      1.0       5.6
frame error, model (% FS)       printed     0.013     0.021     0.015     0.011
pedestal at 0.75 V (mV)         4 at tt     -1.83     -1.55     -1.87     -2.11
held error, 1.25 V step (uV)    printed     9.8       408.9     1.1       -2.8
signal floor (mV)               printed     23.4      26.0      21.5      21.8
bloom floor, 20 x FS (mV)       printed     -59.0     -79.4     -43.3     -41.4
eclipse floor (V)               printed     1.279     1.258     1.285     1.293
largest fit residual (uV)       printed     23.5      107.5     12.7      10.8
==============================  ==========  ========  ========  ========  ========

The model's ramp, frame and fold-back are model figures. Its ramp gain
differs from its three-row gain at ss_hot because every read of the ramp
steps the outputs down, while the gain bench's dark row follows its
brightest (section 5.4). The planted fault boot_switch_width_digit
(tests/faults/) enters the main switch 10 um wide instead of 1 um. The
sign-off run caught it by model_pedestal, with a pedestal of -14.7 mV at
tt on the patched copy.

Records too long for CI run on the model alone. ``make model-ramp`` runs
it at its default parameters over 256 exposures from dark to twenty full
scales of a 40 us frame (doc/model_ramp.log). Inside full scale its 13 reads
are linear within 0.0001 % FS. Past full scale the output peaks at 1.354 V
at 1.25 full scales, where the reset sample already droops, and then
settles at the eclipse clamp's floor less the signal floor, 1.256 V from
about ten full scales to twenty, so it never falls back under the 1.2 V
full scale. On the transistors the rows at five and twenty times full
scale read 1.233 to 1.272 V at the four corners (section 4).

4.6 Schematic
-------------

The same benches were run with every block as its schematic, so the drawn
core's wiring is missing, with ``signoff sim signoff/tsuru.toml`` of every
analog bench at the four corners, ``--schematic --samples 0``, on commit
aa0bf78. Those were the benches of that commit: the rejection bench at one
pixel level, the noise estimate from copies of the switch and Cs, and the
gain bench from a power-up. They have not been rerun with the present
benches. The table below compares the main figures with the extracted
figures of that commit.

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
in it. The signal settling is that of the settle bench's falling full-scale
step, as in section 4. The column loop has 3 to 4 degrees less phase margin with the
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
last printed digit. The signal settling is again that of the falling
full-scale step. The row kept 2.3 dB of margin on the core, so the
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
mismatch on commit aa0bf78 (extracted pixel) gave k of 0.0009 (ss_hot) to
0.0086 (ss_cold and ff_cold) and a dark kick of -5.2 to 1.2 mV on the
previous core. Over the 20 samples of the CI run of section 6, on the drawn
pixel, the dark kick is -15.7 to -15.0 mV at tt, -8.4 to -7.8 mV at ss_hot,
-14.4 to -13.8 mV at ss_cold and -18.8 to -18.0 mV at ff_cold, most of it
the previous row's select line on the bench's reference level (section
4.1). The readout is
judged from the sense node on, so the kick adds a dark offset of a few millivolts, and its
mismatch is part of the residual offset. A signal sample therefore reads
the sense node scaled by 1/(1 - k), which differs from one by under one
percent.

5.2 Full scale and beyond
-------------------------

The column bench lights rows 1 and 4 at twenty and five times the
full-scale photocurrent (1.2 V on 74 fF over the 39.55 us exposure of a
frame) until the end of their rows. Rows 2 and 5, read right after them,
are dark, rows 3 and 10 are read at full scale, and row 11 is dark after
row 10. The bench reads on into the first five rows of the next frame,
where every pixel is dark. The full-scale rows swing 1.229 to 1.253 V at their
samples. The figures below come from the CI run of section 6 at the four
corners, on the extracted core.

Between resets a reset line rests at vab instead of 0 V. vab is the drop
of a replica of ten reset devices on about 33 nA (bias.sp), so the reset
gate sits at the edge of conduction at every corner, and an overexposed
sense node falls only until its reset device carries the photocurrent from
VRST. The lowest sense node of the frame is -43 to -80 mV, where the kit's
n+ diode passes well under 0.1 % of the twenty-fold photocurrent, against
-0.42 V on a forward-biased photodiode with the line at 0 V. A p+ strip on
ground stands between the reset device's N+ and the n-well. The reset
device leaks under 50 pA into a node at 0.15 V, the bottom of the range, and
the nonlinearity row shows no trace of it. The pixels' well stays 8.8 to 9.1 mV
under AVDD through the frame, its usual leakage drop.

Photocurrent flows between RST falling and the reset sample, so the reset
sample of a bright pixel is taken from a node that is already falling, and
at twenty times full scale it falls 0.27 V in those 0.45 us. An
overexposed pixel's signal sample sits at the column's signal floor, so
without a clamp its CDS output falls back toward black once that droop
exceeds the margin to full scale, as in any 3T pixel read signal-first. The
eclipse clamp (eclipse_clamp.sp) is an NMOS follower on the column line,
enabled from SHR closing until about 80 ns after SHR opens, whose gate is a
replica of it on VRST at a fifth of its current density. While enabled it
holds the column line, and so the reset sample, no lower than 0.11 to 0.14 V
under VRST, and it lets go within the hold so that the loop, which it
leaves saturated, has recovered before the next row. While the column sits
at VRST the clamp passes about 4 uA of the sink's current, which the loop
takes from the follower.

Outside the reset phase the line has a floor of its own. A sense node near
-0.06 V would take the line to 0 V, where the follower is cut off and the
sink pulls it down, and the signal buffer, which follows its input only
down to about 10 mV (a DC sweep of the schematic buffer alone, outside the
project's benches), would drive its first stage to the rail and recover
from it late in the next row's signal phase. A second follower in
eclipse_clamp.sp, 40 um wide with its gate on a replica fed 1 uA, carries
the sink's triode current at the floor, 21.5 to 26.0 mV over the four
corners in the model's block run (col_floor_mv), so the held signal of an
overexposed row stays inside the buffer's range. Well above the floor it
is off, and the nonlinearity row holds at the bottom of the range.

The overexposed rows read 1.233 to 1.272 V, at least full scale, with their
signal samples taken on the floor. A dark row read right after an
overexposed one differs from the dark row 11, read after a full-scale row,
by 0.066 % FS at ss_hot and by 0.010 % FS or less at the other corners
(overexposed_dark_settling, 0.1 % FS at the end of the signal phase). The
rows next to the overexposed ones read within 0.27 to 0.43 % FS, the worst
being the full-scale row 3, whose light is the frame's strongest and still
discharges its node between RST falling and the reset sample. Read again in
the next frame, dark, the same pixels are within 0.01 % FS.

The first plot below shows row 1, at twenty times full scale, from the tt
run of the same CI run (``make plots``): the sense node held near -0.06 V
through the signal phase with the column line on its signal floor, the
node's droop after RST falls, the column line held on the eclipse clamp's
floor at the reset sample, and the loop's recovery after the clamp lets
go. The second shows row 2, the dark row after it, whose held signal
rises from the floor and has settled when SHS opens.

.. image:: overexposed_row.png

.. image:: dark_after_overexposed.png

5.3 Sense node and supply ripple
--------------------------------

The floating sense node keeps the ripple it held at its last RST fall, both
through the pixel's well and through the reset gate, whose high level is the
analog supply. The CDS error of a row is therefore the sum of a term set by
the ripple phase at the sampling and a term set by the phase at the
pixel's previous reset, and the first term moves with the pixel level.

The rejection bench runs once a corner from a settled state, with the
ripple on AVDD and the row-driver supply together, in phase, and a clean run
of the same length beside it. Its deck puts 100 GOhm from every node to
ground, as the gain bench does, where the settled point of both runs
converges at every corner, and a run whose point falls back to a transient
fails (doc/design_failures.rst 9.9). After a leading row that is not judged, its
15 rows read five groups of a dark, a mid-scale and a full-scale pixel, so
each level meets the ripple at four sampling phases a quarter period apart.
Each pixel's previous reset is released 2.2 us into an earlier row, one to
four rows before its read, so each level also meets four phases of its last
reset, with all four offsets between the two. One least-squares fit gives a
sampling term for each level and a held term shared by all three, and the
worst error of a level is its two terms added. The figure is the worst
level. The fit fails when a level's residual exceeds 30 % of its worst
error, when either phase leaves more than 120 degrees unswept, or when a
sense node falls under 0.1 V. Ripple on AVDD alone and on the row supply
alone is run by ``make psrr-diagnostics`` into doc/rejection_diagnostics.log
(45.6 to 48.4 dB and 39.4 to 40.2 dB at tt and ff_cold). That record comes
from the previous core, with its 88 fF sense node and 2 ns reset falls, and
has not been rerun on the drawn pixel.

The drawn pixel's sense node is 74 fF, so both terms grew, and with 2 ns
reset falls a single ``signoff sim`` run of the rejection bench at tt on
commit e7609ec gave 34.8 dB (held 0.48 mV, sampling 0.43 mV at the dark
rows, extracted core, schematic sample-and-hold, with the eclipse clamp's
replica then fed 2 uA). Over the 60 ns fall that the row drivers must now
give (section 2) the reset device's channel charge drains back to VRST, and
the same run on the tree that became commit 37adf7f gave 38.8 dB (held
0.30 mV, sampling 0.28 mV) with 1 TOhm shunts, against 38.97 dB in the CI
run of section 6 at tt.

The plot below shows the CDS error of the judged rows at tt, less the
fitted held term, against the ripple phase at the signal sample, with each
level's fitted sampling term and the worst error (``make plots``, from the
tt run of the CI run of section 6).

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
sample-and-hold) in ``signoff sim signoff/tsuru.toml model`` on commit
aa0bf78. In the CI run of section 6, on the extracted core, the held error
of that step is 409 uV at ss_hot and under 10 uV elsewhere (section 4.5). The gain bench reads
its dark row right after its brightest, so its gain at ss_hot (1.0002 in
section 4) is about 0.03 % above the gain of a ramp whose reads step the
outputs only down. The model carries the effect as HOLD_MEMORY above
MEMORY_KNEE (section 4.5).

6 Simulation time
=================

CI runs the unit tests and then ``signoff run`` of signoff/core.toml and
signoff/tsuru.toml, which fills the machine's cores with single-thread
ngspice runs. Every deck ends by printing the user, system and wall time of
its own ngspice process (tsuru/cpu_probe.py), every command bench prints
its own with the CPU time of the simulations it started, and ``python3 -m
tsuru.cpu_record`` adds them up per bench, prints each bench's CPU and wall
time and sets the CPU time against the budgets below, which the CI log
prints. A budget covers every corner, sample and planted fault.

Two runs of ``bash .ci/run`` were made in clean clones of this design, each
with a copy of the shared folder beside it and an empty HOME: on commit
08656b8, whose figures sections 4 and 5 quote, and on commit 8539877, which
changed only documents and plots. Both ended SIGNOFF PASS for both
configurations, and every figure of their two reports is equal. On 8 cores
the first took 34 minutes (2,035 s) and 14,170 s of bench CPU, the second
30 minutes (1,797 s) and 12,211 s. The table lists the second. The unit
tests (153 s) ran beside the sign-off. Wall time per bench is the sum over
its runs, each of which shared the machine with the others. The budgets are
the plan's lines, and crosstalk has no bench yet.

==============================  ========  ========  ========  =======================
Bench                           Budget    CPU (s)   Wall (s)  Runs
==============================  ========  ========  ========  =======================
rejection (psrr)                2200      2092      1608      4, two ngspice each
gain and offset                 2800      4807      4952      80
model                           1200      1139      1013      4, two ngspice each
column                          1600      1310      1374      4
ramp, settle, stress            2400      2363      2741      4, 4 and 5
crosstalk                       500       0         0         none yet
noise, loops, supply, vboot     300       87        149       20
faults, core, flow, sequencer   1000      413       387       13
all benches                     12000     12211
==============================  ========  ========  ========  =======================

The benches took 12,211 s, 211 s over the 12,000 s ceiling, against
11,706 s in the clean-clone run of commit fd54d01 in an earlier session,
and the same code took 14,170 s in the first run, so the machine's load
moves the record by more than the design does. The rejection, column and
gain benches were run at tt on this design's code (commit 08656b8) and on
commit 5e80057, which has neither the column's signal floor nor the present
column-bench frame, both trees at once with no more ngspice runs than cores
(``signoff sim`` of psrr and column, and of gain with four mismatch
samples). They took 413 against 420 s, 295 against 287 s and 53.7 against
53.0 s a sample, within 3 % of each other. The gain bench outgrows its own
share by 2,007 s, as it did before, and the whole is over the ceiling in
both runs, which is written down here as missed.

Two clean-clone runs were made on the drawn pixel before these. On
commit 80b6713, with ngspice's default solver, CI took 31 minutes (1,882 s)
and 12,397 s of bench CPU, over the ceiling, and the model's block run at
ss_cold stopped on its operating point (doc/design_failures.rst 9.6), so
that run ended SIGNOFF FAIL on the two model rows and every other row
passed. Commit f18d378 gave the transient benches KLU (section 6.2) and the
block run rshunt, and the run on commit fd54d01 followed, in 28 minutes and
11,706 s of bench CPU. The drawn pixel's three extra cells (the feedback
copy and two dummies), its photodiodes in the extraction and the eclipse
clamp made each transient step about a fifth dearer than on the previous
core, where the same run took 26 minutes and 9,983 s.

6.1 Settled starts and step ceilings
------------------------------------

The gain bench starts from the column's operating point in the sequencer's
reset state instead of a 2 us supply ramp and 3 us of waiting, reads a dark
row before its three judged rows, and raises its step ceiling from 2 ns to
10 ns at the same reltol of 1e-4. Both settings were run over the same 20
mismatch samples at every corner (``signoff sim --samples 20`` of the deck
of commit 9c25fd0 and of that of commit 170f1e8, both with the rig of
9c25fd0 and on the core's extraction). The judged figures are listed below. The largest move
is 0.00055 on the upper gain edge at ss_hot, against a tenth of that edge's
margin of 0.00068.

==============================  ========  ========  ========  ========
Figure, 20 samples              tt        ss_hot    ss_cold   ff_cold
==============================  ========  ========  ========  ========
gain + 3 sigma, power-up, 2 ns  1.00294   1.00318   1.00279   1.00295
gain + 3 sigma, settled, 10 ns  1.00250   1.00263   1.00237   1.00253
gain - 3 sigma, power-up, 2 ns  0.99678   0.99712   0.99682   0.99679
gain - 3 sigma, settled, 10 ns  0.99719   0.99759   0.99723   0.99716
offset sigma (mV), power-up     0.804     0.808     0.784     0.793
offset sigma (mV), settled      0.798     0.794     0.780     0.788
==============================  ========  ========  ========  ========

The ramp and column benches keep their power-up starts and raise only their
step ceilings from 2 ns to 10 ns. The 2 ns figures below are those of the
clean-clone CI run of commit 23c1821, and the 10 ns figures one ``signoff
sim signoff/tsuru.toml ramp column`` at the four corners on the same
commit with the two tran lines changed, which gave the same figures as the
CI run of commit 251ab70. Every judged figure moves by far
less than a tenth of its margin, and the two benches took 20 to 25 % less
CPU.

==============================  ========  ========  ========  ========
Figure                          tt        ss_hot    ss_cold   ff_cold
==============================  ========  ========  ========  ========
nonlinearity (% FS), 2 ns       0.00285   0.00231   0.00348   0.00309
nonlinearity (% FS), 10 ns      0.00286   0.00243   0.00348   0.00310
frame error (% FS), 2 ns        0.2214    0.2891    0.1950    0.1765
frame error (% FS), 10 ns       0.2215    0.2891    0.1950    0.1765
power (uW), 2 ns                313.34    274.88    278.33    359.66
power (uW), 10 ns               313.34    274.87    278.33    359.65
5x full scale (mV), 2 ns        1268.1    1275.0    1277.8    1256.2
5x full scale (mV), 10 ns       1268.1    1275.0    1277.8    1256.2
==============================  ========  ========  ========  ========

The rejection bench's 10 ns step ceiling was compared with 2 ns in the same
way on its new deck, and the judged figure moved by at most 0.047 dB
(doc/rejection_tolerance.log). A reltol of 1e-3 was tried on both benches
and not taken (doc/design_failures.rst 8.4 and the same log).

6.2 Solver
----------

The transient benches of the column rig and the model's block run use KLU
(``.options klu``). One gain sample at tt took 58 s instead of 64 s with the
same levels to 1 uV at every sample instant, and a shortened settle run 43 s
instead of 58 s. The noise bench keeps the default solver, because KLU
breaks .noise. The two clean-clone runs of section 6 differ in little
else, so all 510 printed figures of both were compared. The judged figures
moved by at most 0.047 dB (rejection at ff_cold) and otherwise by under
0.01 % of their value. The figures that moved more come from the other
changes of that commit: the model's fitted droop (rshunt in its block run)
and the printed dark-to-bright reset step, whose release instant moved
from 30 to 20 ns into the reset line's fall (now -0.70 to 0.19 mV, against
a resolution of about 0.9 mV for each 10 ns of that instant).
