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

The figures below come from one whole ``signoff run signoff/tsuru.toml`` of
the first cut, made by ``.ci/run`` in a clean clone, on the schematic
netlists with every block as transistors. Gain and offset are taken over 20
mismatch samples at each corner.

==============================  ==========  ========  ========  ========  ========
Figure                          Limit       tt        ss_hot    ss_cold   ff_cold
==============================  ==========  ========  ========  ========  ========
frame error (% FS)              3.0         0.056     0.26      0.040     0.041
power (uW)                      400 at tt   293       258       265       332
nonlinearity (% FS)             1.0         0.133     0.160     0.164     0.144
signal settling (us)            1.0         0.340     0.258     0.351     0.306
reset settling (us)             1.0         0.666     0.689     0.679     0.641
gain, mean                      0.98-1.01   1.0007    1.0015    1.0005    1.0004
gain, 3 sigma                               0.0008    0.0009    0.0010    0.0007
offset sigma (mV)               1.5         0.72      0.75      0.71      0.71
rejection (dB)                  36          38.4      39.7      41.8      36.1
row-supply rejection (dB)       printed     38.4      35.2      37.7      43.6
noise at 105 C (uV rms)         450         481       475       475       490
switch stress (V)               3.6         3.30      3.18      3.44      3.602
column loop PM (deg)            45          83.3      82.0      91.0      82.8
column loop GM (dB)             10          19.0      20.8      16.2      17.7
buffer loop PM (deg)            45          72.5      73.7      79.6      69.6
buffer loop GM (dB)             10          19.7      22.4      16.8      17.4
VBOOT (V)                       printed     1.76      1.76      1.94      1.73
VBOOT over 3.0 to 3.6 V (mV)    50          6.5       6.7       6.3       6.3
sense-node coupling (%)         1.0         0.015     0.48      0.010     0.77
==============================  ==========  ========  ========  ========  ========

Two rows are unmet. The noise estimate is about 30 uV over its limit,
because the two buffers give 369 uV over their own bandwidth against 150 uV
budgeted. The switch stress at ff_cold is 1.9 mV over 3.6 V, on the output
inverter of the level shifter, whose output is kicked just above AVDD for
more than 1 ns. The stretch rows are missed for reset settling (0.64 to
0.69 us against 0.5 us) and for rejection (36.1 dB against 46 dB).

The stage-2 output of the column foot comes within 0.2 V of AVDD while RST
is high at ss_cold (the settling bench prints -133 mV of margin there),
because the column overshoots VRST by about 0.12 V in the reset step. The
samples still settle in time, but the margin of the headroom table is gone
at that corner. The noise figure is an estimate from .noise plus kT/C, not
a transient noise run.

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
