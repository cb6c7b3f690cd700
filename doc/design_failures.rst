==========================================
Tsuru design failures and their fixes
==========================================

Each failure below was met while designing, in block benches (plain
ngspice or single ``signoff sim`` runs at one corner), not in the sign-off
run. Sections 1 to 4 hold the failures of the schematic, section 5 those of
the drawn core. The cause is given with the fix that cleared it.

1 Column foot and bias
======================

1.1 Bias stuck at a wrong operating point
-----------------------------------------

The first bias had cascode gates made by loops between the vbnc and vbp
branches. At ss_cold the operating point settled with every branch off and
ibias at 14.8 V. Every branch now hangs from the IBIAS diode alone, with no
cascode inside the bias, so only one operating point exists.

1.2 Column loop too slow
------------------------

With Cc at 2 pF the loop crossed at 1.8 to 3 MHz with about 90 degrees of
margin, too slow for the settling budget. Cc was cut to 1.2 pF, which gives
2.9 to 6.5 MHz with at least 81 degrees over the four corners.

1.3 Sense-node ripple coupling of 5 percent
-------------------------------------------

With the pixel n-wells on AVDD, 5.0 to 5.9 percent of the ripple reached the
floating sense node, mostly through the well and the part of the ripple that
ctail carries. The n-wells of the pixels and of the feedback PMOS moved to
vwell, an RC-filtered copy of AVDD inside the bias (1.65 MOhm of rhigh and
10 pF of MIM, about 10 kHz). The coupling fell to about 0.5 percent.

1.4 Well left behind at power-up
--------------------------------

The 15 us filter could not follow a 2 us supply ramp, and the pixel source
was forward-biased into the well by 0.73 V for over 1 us. A 40 um PMOS from
AVDD to vwell, whose gate is a slower RC copy of vwell, now bypasses the
filter during the ramp. The forward bias peaks near 0.3 V while AVDD is below
1 V.

1.5 MIM capacitor above the kit's largest size
----------------------------------------------

A single 10 pF well-filter capacitor (6659 um2) broke the kit's limit of
5625 um2 for one MIM device. It was split into two 5 pF devices.

1.6 Bias branches over budget
-----------------------------

Mirror outputs at larger VDS than their diodes ran 7 to 14 percent high. The
mirror widths were trimmed by 6 percent.

1.7 Well filter bypass on for tens of microseconds
--------------------------------------------------

The power-up bypass of the well filter had its gate on an 8 us RC copy of
vwell, so it stayed on for tens of microseconds after the ramp and vwell
carried the whole supply ripple in the rejection bench (17 dB at tt). The
gate filter was cut to 0.8 us (0.5 pF), which still holds the bypass on
through a 2 us ramp and lets it turn off a few microseconds later.

1.8 VBOOT pulled down by a low battery
--------------------------------------

At ss_cold the sequencer started while VBOOT was still rising, so the first
switch charged its battery to 0.8 V. At turn-off that battery shared its
charge with VBOOT, which fell to 0.8 V, and the other channel then turned on
with its gate below ground. The reset samples stayed wrong for ten rows of
the ramp bench. VBOOT now has a 2 pF reservoir and a 2 uA follower, and the
benches release the sequencer 3 us after the supply ramp.

1.9 Reset-gate ripple on the sense node
---------------------------------------

Once the rejection bench put the ripple on the row-driver supply as well as
on AVDD and swept the previous reset over a whole period, the first cut read
31.9 dB at tt (``signoff sim`` of psrr at tt, schematic), against 38.4 dB
from the old cases. A fit of the two ripple terms gave 0.41 mV from the
sampling phases and 0.86 mV held since the previous reset. The larger part
was the reset NMOS, whose channel charge at the RST fall follows the ripple
on its gate line and is split onto the floating sense node. A 60 fF MIM
capacitor was added on the sense node and the reset device was cut to
0.3 um by 0.6 um. With the source-side select the bench then read 39.8 dB at
tt and 39.6 dB at ff_cold on the schematic and 38.7 dB at ff_cold with the
extracted pixel, foot and bias (single ``signoff sim`` runs of psrr).

1.10 Offset from the selection kick
-----------------------------------

With the select on the drain side, an unselected input device kept its
channel to ctail, so selecting a row kicked its sense node by about 0.17 of
the ctail step, and the mismatch of that step stayed in the output after
CDS. The select moved to the source side as a PMOS driven low, so an
unselected input device has no channel to ctail. The selection factor fell
to 0.046 at tt and 0.020 at ss_hot, and the kick's spread from 0.8 to
1.7 mV sigma to 0.45 to 0.62 mV (gain bench, 20 samples, schematic, before
the sense capacitor was added).

1.11 Gain spread from the select drop
-------------------------------------

With a 3 um select, the change of its drop over the range and its mismatch
against the foot's copy gave a gain sigma of 0.0019 at tt (20 samples). The
select and its copy in the foot were widened to 6 um, which about halved it.

1.12 Reset overshoot and stage-2 headroom
-----------------------------------------

A full-scale rising step cut the pixel off, the mirror pulled cdrain to
0.1 V, and its recovery through Cc lifted the column 0.23 V over VRST. At
ss_cold stage 2 reached its rail (headroom -133 mV). A clamp NMOS now
sources current into cdrain only below about 0.5 V, with its gate two
diode drops above ground. The overshoot fell to 7 to 11 mV and the headroom
to 304 mV or more (settle bench, schematic). A first clamp with 3 um diodes
leaked 0.4 uA at rest and shifted the loop offset by 8.5 mV, so the diodes
are 12 um wide.

1.13 Well filter drained by its bypass gate
-------------------------------------------

The gate filter of the well bypass charged its 0.5 pF out of vwell after the
bypass had turned off, which took vwell 24 mV low at ss_hot. The gate filter
now runs from AVDD. The first rows after power-up still read up to 3 mV
off at 105 C, because the reset channel's first sample after power-up is
low and bright rows lag the sense node, so the well was not their cause.

2 Level shifter and bootstrapped switch
=======================================

2.1 Latch nodes driven below ground
-----------------------------------

As each long pull-up PMOS turned on, its channel charge was drawn from the
low latch node, which dipped to -0.56 V and put 3.86 V across a pair. The
pull-up was split into a short switching PMOS under a long always-on limiter,
and each latch node got 20 fF.

2.2 Battery spilling into VBOOT
-------------------------------

The recharge PMOS was gated by the switch gate alone, so the lifted top plate
drove 24 uA into VBOOT at turn-on and lifted it to 2.09 V. Two PMOS in series
now form the path, one gated by clk and one by the switch gate.

2.3 Battery drained at turn-off
-------------------------------

At ff_cold the top-plate gate was kicked to -0.45 V at turn-off and the
battery fell to 0.8 V. The PMOS that releases it is now gated by clk.

2.4 Bottom plate kicked at turn-on
----------------------------------

The floating bottom plate jumped to 1.2 V at turn-on and lifted the top
plate to 3.1 V. The top-plate gate is now pulled to ground through a series
device, and the level shifter makes clk lead both edges.

2.5 Bottom plate below ground at turn-off
-----------------------------------------

The gate discharge device drained the top plate through the top-plate PMOS.
It was made weaker than the bottom-plate reset.

2.6 Nodes held over the supply
------------------------------

At ff_cold latch and inverter nodes of the level shifter sat 2 to 4 mV over
AVDD for more than 1 ns, from edge coupling and the channel charge of the
long pull-ups, and at the 3.6 V, -40 C crossing the held pair voltage read
3.662 V. Every stage from the latch on, and the boot switch's release
inverter, now runs from a rail about 30 mV under AVDD (10 kOhm feed,
1.2 MOhm bleed, 1 pF).

2.7 Battery dragged down at turn-off
------------------------------------

The falling release edge drove the floating pulldown node to -0.5 V and
reopened XMpon, so XMtop dragged the battery's bottom plate down with the
gate (3.81 V across XMbrst to clkb at ff_cold). XMpoff was widened to 2 um,
and 20 fF on pulldown and on release absorb the edge kicks.

2.8 Bottom plate and latch node below ground
--------------------------------------------

The falling topgate coupled into the floating battery at turn-on and took
the bottom plate to -0.19 V, and a turning-off latch pull-down left its
channel charge on the released latch node. A 50 fF capacitor on the bottom
plate, half-size dummies on the latch nodes and 50 fF latch capacitors keep
both within 80 mV of ground for well under 1 ns.

3 Sample-and-hold buffer
========================

3.1 Phase margin of 30 degrees
------------------------------

The first Rz was below 1/gm of the second stage, which left a right-half-plane
zero, and the mirror pole sat near 4 MHz. Rz was raised to about 34 kOhm.

3.2 Offset sigma of 0.79 mV
---------------------------

The folding sinks' gm was 0.54 of the input pair's. Input devices of 200 um2
and long sinks at 0.3 V overdrive brought a 20-seed sigma to 0.60 mV.

3.3 Output overshoot after slewing
----------------------------------

With the output stage slewing slower than the first stage, the second-stage
input collapsed to 0.12 V and the output overshot by up to 300 mV. Tail, Cc
and output currents were rebalanced (4 uA, 0.79 pF, 7 uA), and small clamps
on the fold nodes speed the recovery.

3.4 Clamp leakage offset at ss_hot
----------------------------------

Wide fold-node clamps leaked at 105 C and gave -1.2 mV of systematic offset.
Smaller clamps with the fold nodes 0.04 V lower leave -0.15 mV.

3.5 Nulling resistor noise
--------------------------

The 34 kOhm nulling resistor put its noise on the output above the
crossover, in proportion to its value times the output device's gm, and
the two buffers gave 365 uV at ss_hot. Rz was cut to 15 kOhm on the o1
side of Cc, Cc raised to 1.35 pF, a 0.5 pF output capacitor added and the
output PMOS fed through a 300 kOhm, 0.5 pF filter. The buffers now give 227
to 248 uV (noise bench at 105 C, schematic).

3.6 Slow buffer slew kicks the sample
-------------------------------------

With Cc at 1.9 pF the buffer's slew ended after the column had settled, and
the input pair's tail step then kicked Cs by about 2.4 mV, which pushed the
signal settling at ss_hot to 0.85 us. Cc stops at 1.35 pF (0.61 us).

4 Benches
=========

4.1 Photodiode near zero bias
-----------------------------

A pixel left lit after its read discharged below ground, forward-biased the
kit's diode and stopped the column transient with a time step too small at
the diode's internal node. The bench light of each row is now cut at the end
of that row. The same diode model also stalls a transient that starts near
zero bias at any corner (a lone diode on 10 MOhm does), which hung every
column bench at ss_hot. VRST now stands from time zero, so every sense node
starts reverse-biased through its reset device. At ss_hot a row selection
still dropped a lit sense node near 0 V and stalled the column bench, so
each bench light now fades out between 0.45 V and 0.35 V on its node.

4.2 No operating point with floating sampling nodes
---------------------------------------------------

Static benches that held the sample-and-hold channels had no DC operating
point, because the bootstrap battery and the held capacitor float, and
ngspice fell back to a transient start that never ended. The static benches
(noise, supply coupling, column loop) now use the column foot alone, with the
switch's main device given its tracking gate drive from a source. A sense
node held on 1 TOhm did not converge either, and 1 GOhm does.

4.3 A supply-less current reference at time zero
------------------------------------------------

The IBIAS source forced 5 uA into the bias while AVDD was still at 0 V. It
now ramps with the supply.

4.4 Ripple that starts with a step
----------------------------------

A sine started at a 45 degree phase stepped AVDD by 35 mV, and the well
filter's slow answer to that step added about 2 mV to every row. The second
ripple phase is now made by starting the sine 1.25 us earlier.

4.5 Cosimulation lost across a reset
------------------------------------

The rejection bench first ran its seven cases in one deck with alterparam
and reset, but d_cosim lost its Icarus ports at the reset and the run hung.
Each case now runs as its own ngspice process from tsuru.psrr.

4.6 Lit pixel left discharging in the rejection bench
-----------------------------------------------------

With the previous reset moved 2.5 us later, pixel 0 of the rejection bench
kept its light after its row was read, reached zero bias and stopped the
transient with a time step too small at the diode's internal node. Each
light of that bench is now cut once its row has been read.

4.7 Lights that reach a level
-----------------------------

A light that fades to a level kept pulling its pixel down after the reset,
and at 105 C a level of 0.10 V stalled the kit's diode when the row was
selected, because the PMOS select's gate edge drags the inner node and dips
the sense node by about 12 mV. Each light is now cut after its signal
sample, and the lowest level is 0.13 V. At 105 C dark current took 0.1 V
off the ramp and settling steps, so those benches hold the reset lines
until just before the first judged row.

4.8 No operating point with the switch open
-------------------------------------------

The column loop and supply benches reached their operating point only by
ngspice's transient fallback, because the sampling node floated with the
switch open. A 1 GOhm resistor from the sampling node to the column stands
for the held charge, the operating point converges, and the benches print
the column's departure from the sense node, which a row holds to 10 mV.

4.9 Stress bench stalled at two crossings
-----------------------------------------

In the crossings run (doc/crossings.log) the stress bench stopped at
ff_hot_3v0 and ss_hot_bcs with a time step too small at pixel 0's diode,
because its light, a plain current sized for the 88 fF node, took the node
to zero bias with the smaller bcs capacitors or the larger dark current of
a fast process at 105 C. The lights of that bench now fade out between
0.20 V and 0.15 V. A rerun of the stress bench at both crossings and at
ff_cold and ss_cold read 2.9999, 3.0472, 3.5999 and 3.2187 V held and at
most 3.644 V peak (``signoff sim benches/crossings.toml stress``,
extracted leaves). The fast, hot, low-supply case is kept as the row
switch_stress_ff_hot of signoff/tsuru.toml.

4.10 Why the kit's diode stalls near zero bias
----------------------------------------------

A lone dantenna on 60 fF, discharged by 10 nA, stopped with a time step too
small at its area diode's internal node when its reverse bias reached
3 n kT/q (78 mV at 27 C, 99 mV at 105 C), and ran through to forward bias at
-40 C. At that voltage ngspice moves from the diode's forward equation to
its reverse one, and with the model's 0.7 us transit time the diffusion
charge jumps there. The same run passed with the transit time set to zero,
or with the breakdown parameters removed, and did not pass with Gear
integration, a smaller charge tolerance or another xmu. The diffusion charge
at photocurrents of nanoamperes is 0.3 fF at 10 nA, so the column bench sets
the transit time of the kit's area and perimeter diode models to zero with
altermod. Its lights no longer fade out near 0.4 V. Row 2 reads at full
scale (1.225 to 1.232 V of swing) and row 4 at five times full scale, whose
sense node sits at -0.42 V on its forward-biased diode at the signal sample at tt
(``signoff sim signoff/tsuru.toml column`` at the four corners, extracted
leaves).

5 Drawn core
============

5.1 Generated devices came out incomplete
-----------------------------------------

While the layout script defined procedures with common names (units,
label, rect, via), a generated device came out with no second contact, no
well and no labels, and the kit's tap procedure broke. The script's own
procedures were renamed (parts, port_label, paint_rect, via_at).

5.2 Resistors missing from the extraction
-----------------------------------------

Magic writes rppd and rhigh without the EXTBlock layer and rhigh without
nSD, so LVS found no resistors. Marks added to a GDS that Magic read and
rewrote were lost, and the first marks covered only the resistor heads
(Magic draws the body on PolyRes). layout/resistor_marks.py now marks each
body and its heads in the segment's GDS, which the script reads back
read-only.

5.3 Well spacing
----------------

The kit's deck found NW.e1 (0.55 um of n-well around a thick-oxide n-tap
against 0.62 um) and NW.b1, NBL.c and NBL.d (avdd and vwell wells 2.4 um
apart). The enclosure is now 0.8 um and the gap between well groups 4.5 um.

5.4 Wiring on the floating sense node
-------------------------------------

Adjacent tracks coupled sel to sense by 0.63 fF, and the full top plate of
the sense capacitor faced the next pixel's by 0.27 fF. Reordered tracks and
a narrow top-plate contact brought these to 0.06 and 0.12 fF, and a bus
order of vrst, cdrain, gnd, ctail and nwell cut cdrain to ctail coupling
from 1.69 to 0.04 fF a pixel.

5.5 Pixel over its pitch
------------------------

The first drawn pixel was 15.1 um by 16.1 um, over the 10 um pitch. It was
redrawn as a strip 5 um by 10 um with every bus running through at the
pitch, so 16 pixels abut in a column, and the sense capacitor sits over it.

5.6 Minimum metal area
----------------------

The kit's deck found M1.d and M2.d areas of 0.09 and 0.144 um2 on the reset
device's pads. The pads got tails and a wider source pad.

6 Model
=======

6.1 Gain error from a dark row after a bright one
-------------------------------------------------

The first fit of the model left out every read that followed an upward step
and met the gain bench's three rows to 0.0202 % at ss_hot, over the
project's 0.02 %. At ss_hot the buffer slews at about 2 V/us, so a dark row
after a bright one slews upward through most of its signal phase, and the
held sample reads about 0.32 mV high. The block run now holds upward steps
of 0.6 to 1.25 V, the model carries a held-sample error per volt of upward
step beyond a knee (HOLD_MEMORY and MEMORY_KNEE), fitted with the pedestal
over every read, and the model runs the gain bench's three rows in their
order. Its gain over them then met the transistors' to 0.0004 % at ss_hot
(``signoff sim signoff/tsuru.toml model``, extracted leaves).

6.2 Sense node stopped at zero
------------------------------

The first model stopped a sense node at 0 V, so it could not fold back.
It now holds a lit node at SENSE_CLAMP (-0.42 V, the column bench's five
times full-scale row) and clips the column at COL_FLOOR, fitted from a read
at -0.30 V in the block run, and photocurrent keeps flowing through the
reset phase.

7 Sequencer flow
================

7.1 No room for the power straps
--------------------------------

A core of 55 um square stopped the stock flow's power grid with PDN-0185,
because the TopMetal straps did not fit. The core is now 100 um square in a
135 um die. The detailed router then needed 27 iterations to clear one
Metal3 spacing fault between clk and VDD near the die edge, and ends with no
violation (``python3 -m tsuru.flow``).

8 Settled start of the column benches
=====================================

8.1 Operating point with open sampling capacitors
-------------------------------------------------

The first settled start of the gain bench, with the supplies at their values
from time zero, failed its operating point in gmin and source stepping and
fell back to a transient one of about 40 s, longer than the power-up it
replaced. Each sampling capacitor is open in the sequencer's reset state, so
its buffer's gate has no DC path. The rig now sets rshunt to 1 TOhm, the size
of gmin beside every junction, and the point is found in about a second
(``signoff sim signoff/tsuru.toml gain``, tt, extracted core). With the
kit's mismatch models the same point failed again in every sample and cost
40 s each, so the gain bench sets rshunt to 100 GOhm, where it converges.
Its 14 pA from a sense node at 1.4 V moves that node by 0.16 mV/us, and the
swing, read from the sense node at both samples, carries it too.

8.2 Inner pixel node at the operating point
-------------------------------------------

With the settled start the dark row's offset at tt read -19.2 mV against
-3.7 mV after a power-up. The node between an unselected pixel's input and
select devices has no path at DC but leakage, and rshunt pulled it low, so
selecting the row shared its charge with ctail and kicked the sense node by
21 mV instead of 5 mV. The rig now selects every row from 1 ns until tramp,
which leaves each such node at the tail level, as after its read in the
previous frame. Selecting every row at the operating point itself did the
same but took ten times longer to solve.

8.3 First reset sample from an empty capacitor
----------------------------------------------

After the settled start the first row read 6.6 mV low at tt. Both sampling
capacitors start empty, and the reset buffer, driven up from 0 V, was still
ringing when SHR opened. The gain bench now reads a dark row first, as the
row before in a frame, and judges the three rows after it.

8.4 Looser tolerance
--------------------

reltol 1e-3 cut the gain bench's run by a third with the same figures at tt,
but two of 20 mismatch samples at ss_cold stopped on a time step too small
as a reset line rose, and at 5e-4 one of 20 at tt did the same. The bench
keeps reltol 1e-4 and only raises its step ceiling from 2 ns to 10 ns.

9 Pixel at pitch and overexposure
=================================

9.1 Photodiode under its own generator's metal
----------------------------------------------

Magic's dantenna generator covers the whole diode with contacts and
Metal1, which would shade the photodiode it draws. The photodiode is
painted as ndiode with a single contact at one corner instead, and Magic
still extracts it as the kit's dantenna with the drawn width and length.

9.2 Sense node short of 88 fF
-----------------------------

The 10 um pixel holds its sense capacitor in the band above the
photodiode, off the input gate, where 8.54 by 3.8 um fit (about 53 fF, not
60 fF). The sense node measured 74 fF at mid-range in the extracted core
(slope of the lit rows of the column bench at tt) against 88 fF before, and
the psrr bench's flashes, sized on 88 fF, would have taken the node below
ground. Every light that is not held to a level was sized again on 74 fF.

9.3 Loop held saturated by the eclipse clamp
--------------------------------------------

The first anti-eclipse clamp was enabled from SHR closing until SHS closed
on the next row, so that no enable edge fell on a sample. After a pixel at
twenty times full scale the loop stayed saturated through the hold, with
stage 2 at ground, and when the next row was selected the column line fell
to 0 V, under the buffers' range, before the loop recovered. That row, a
full-scale one, read 11.8 mV low at tt (column bench on the previous core).
The clamp now lets go about 80 ns after the reset sample, a delay of a
current-limited discharge, so the loop has recovered before the next row,
and the same row read 5.2 mV off on the previous core. On the drawn pixel
its floor was then lowered from about 1.31 to 1.28 V at tt (replica fed
1 uA, not 2 uA), because the loop, sharing the sink with the clamp's
current, lagged that bright row's droop after release by a few millivolts
more. The row now reads within 0.32 % FS at tt.

9.4 Rejection with the drawn pixel
----------------------------------

With the drawn pixel's 74 fF and 2 ns reset falls a single run of the
rejection bench at tt gave 34.8 dB, under the specification's 36 dB (held
term 0.48 mV, sampling term 0.43 mV at the dark rows). The reset lines now
fall in 60 ns, a requirement on the sensor's row drivers that every bench
applies, and the same run gave 38.8 dB.

9.5 Dummy pixels at zero bias during power-up
---------------------------------------------

The dummies' reset gates are tied to AVDD, so during a bench's supply ramp
their sense nodes sit near zero bias, where the kit's n+ diode stalls the
transient on its transit-time charge. A settle run crawled at 0.44 us for
over 15 minutes. Every transient bench now sets that charge to zero, as the
column bench already did.

9.6 Operating points on the drawn core
--------------------------------------

On the drawn core the noise bench's operating point at tt and 105 C failed
gmin and source stepping (ngspice named a node between two rhigh segments
of the bias) and fell back to a transient one, and the model's block run at
ss_cold ended its first point in NaN and stopped. The cause was not traced
further. Both decks now set rshunt to 1 TOhm, as the column rig does, and
both points converge.

9.7 Reset level read at the start of a slow fall
------------------------------------------------

The column bench's printed step between the reset levels after bright and
after dark rows read 1.39 mV at tt once the reset lines fell in 60 ns,
against 0.15 mV before. The measurement extrapolated each lit node's droop
back to the start of the fall, while the reset device lets go some 20 ns
later, so the brightest rows gained the droop of those nanoseconds. The
level is now taken 20 ns into the fall (-0.70 to 0.19 mV over the four
corners in the CI run), and each 10 ns of error in that instant is worth
about 0.9 mV on the brightest row.


9.8 Signal buffer at its rail after an overexposed row
------------------------------------------------------

A pixel held by its reset device near -0.06 V took the column line to
0 V through its signal phase, since the follower was cut off and the sink
pulled the line down, and the signal channel held that level. The buffer
follows its input only down to about 10 mV (DC sweep of the schematic
buffer), so under it the first stage drove its output node to the rail.
In the next row the held sample rose by about 1.35 V, and the buffer first
had to bring that node back through its Miller capacitor, which took about
0.25 us at tt. It was still slewing and overshooting when SHS opened, and
its input device moved the held sample. A dark row read right after an
overexposed one read 0.29 to 0.39 % FS off at tt, ss_hot and ss_cold
(column bench on commit b00bfcc, one ``signoff sim`` run a corner),
against the 0.1 % of the settling requirement. The column bench had read a
full-scale row and a row at a third of full scale after its overexposed
rows, so the buffer never had to rise the whole range from its rail, and
the settle bench judges a falling column.

A clamp on the buffer's first-stage output was tried first, in a scratch
bench of one channel: an NMOS diode from that node to 0.1 to 0.15 V left 1
to 5 mV of offset at 105 C through its leakage, and one with its source on
the fold node was loose enough to leave the recovery as long as before. The
column line now has a floor instead, in eclipse_clamp.sp: a wide NMOS
follower whose gate is a replica fed 1 uA carries the sink's triode current
at 21.5 to 26.0 mV, inside the buffer's range (col_floor_mv of the model's
block run), and is off well above it. The same dark row now reads within
0.066 % FS of its reference at every corner, and the overexposed rows read
1.233 to 1.272 V, their signal samples taken on the floor (CI run of commit
08656b8).

9.9 Settled point of the rejection bench
----------------------------------------

With the floor's three devices added, the settled operating point of the
rejection bench's clean run at ff_cold failed gmin and source stepping and
fell back to a transient one, which left both sampling capacitors 0.26 V
up, while the rippled run's point converged with them empty. The fit of the
difference then failed on its residual. Operating points alone of both runs
at the four corners were then tried on variants of the netlist. Under KLU
with 1 TOhm on every node the point failed or converged from one small
change to the next, and a guess of empty capacitors (a nodeset) only moved
the failure to the rippled run. Sparse 1.3 found all 24 points of three
variants, but ran the whole bench 20 to 50 % longer. The deck now sets
rshunt to 100 GOhm, as the gain bench does, where both points of the design
converge at every corner (one of 24 points of three variants failed), and
tsuru/decks.py fails any run of a command bench whose point falls back to a
transient. The rejection figures moved by 0.25 dB at most against the
1 TOhm runs that converged.
