==========================================
Tsuru design failures and their fixes
==========================================

Each failure below was met in a schematic simulation of the first cut, in
the block benches run while designing (plain ngspice or single ``signoff
sim`` runs), not in the sign-off run. The cause is given with the fix that
cleared it.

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
