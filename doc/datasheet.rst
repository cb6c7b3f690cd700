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
  AVDD about 5 percent of the supply ripple reached the floating sense node.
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

The figures below come from ``signoff sim signoff/tsuru.toml`` runs of
every bench at each corner, one sample without mismatch, with the pixel,
column foot and bias simulated as their extracted layouts (capacitance
only) and the sample-and-hold as its schematic. The tt column is one run of
all benches at tt, the other three one run at ss_hot, ss_cold and ff_cold.
The whole ``signoff run`` that ``.ci/run`` then made in a clean clone gave
the same figures. Gain spread and offset sigma need mismatch samples and
are given in section 4.1.

==============================  ==========  ========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
frame error (% FS)              3.0         0.022     0.026     0.023     0.052
power (uW)                      400 at tt   315       277       280       362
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
selection kick, dark (mV)       printed     -3.72     1.22      -5.24     -4.90
selection factor k              printed     0.0071    0.0009    0.0086    0.0086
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
tracking path and in kT/C), which overstates it.

The stress figure is the largest voltage across any terminal pair of a
sample-and-hold device held for 1 ns or more. The peak is the largest
instantaneous value of the same voltages, judged by a row of the project at
3.7 V, because an edge on a 3.6 V rail always overshoots it for a moment.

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
A run of 300 mismatch samples (make mismatch) has not been run to its end
on this design, so doc/mismatch.log does not exist yet.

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

5 Behaviour to note
===================

5.1 Selection kick
------------------

An unselected input device has its source cut from ctail by the select, so
its channel is only the charge of an off device. When its row is selected,
the inner node between select and input jumps to ctail and the sense node
follows by a small share of that step. The gain bench prints the kick of
the dark row and the selection factor k, the kick over the step of the
inner node, at each corner (section 4). The readout is judged from the
sense node on, so the kick adds a dark offset of a few millivolts, and its
mismatch is part of the residual offset. A signal sample therefore reads
the sense node scaled by 1/(1 - k), which differs from one by under one
percent.

5.2 Fold-back beyond full scale
-------------------------------

Photocurrent flows between RST falling and the reset sample, so the
effective exposure is 0.45 us shorter than the frame. A pixel exposed about
five times beyond full scale with a 40 us frame discharges so far during
those 0.45 us that its CDS output falls back toward black, as in any 3T
pixel read signal-first. An anti-eclipse clamp is the first mode to add.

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
