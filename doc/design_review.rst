======================================
Tsuru design review
======================================

The plan was reviewed before any circuit existed, and a second review of
the plan added four cases. Each finding is kept below with its failing case,
its severity, the fix or the reason for none, and the run that covers it.
Results name the run and say whether they come from the schematic, the
model or an extracted layout. Every result so far is from the schematic.
Runs marked sim are single ``signoff sim`` runs of one bench; runs marked
signoff run are the whole run of ``signoff/tsuru.toml`` on the first cut.

1 First review
==============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 9 24 24 20 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result so far
   * - R1
     - blocking
     - VBOOT followed AVDD, so the switch gate reached 3.8 V at tt and 4.1 V at ff_cold
     - VBOOT from a PMOS follower on an IBIAS-fed diode, referred to ground; column at most 1.40 V
     - stress bench at every corner with the column at VRST; vboot bench sweeps AVDD from 3.0 to 3.6 V
     - 3.30 to 3.44 V, and 3.602 V at ff_cold on the level shifter (unmet); VBOOT 1.73 to 1.94 V, flat within 7 mV (signoff run)
   * - R2
     - serious
     - after a sequencer reset no row was selected, and the open loop drove the column to 2.2 V
     - in reset the sequencer selects row 0 and holds SHS, SHR and RST low
     - stress bench with an rst_n pulse after a dark row; the Icarus reset test is not built yet
     - pulse run at every corner, largest pair as in R1 (signoff run)
   * - R3
     - serious
     - the judged frame was also the power-up run
     - all RST lines high and the sequencer in reset through the ramp, then the judged frame
     - column bench: ramp with RST held, then a 16-row frame; power-up printed as powerup_us
     - frame met at every corner, 0.056 % FS at tt; power-up 1.5 to 1.9 us (signoff run)
   * - R4
     - serious
     - a swing taken from the reset release missed the photocurrent droop (1.9 % FS)
     - the swing is v(sense) when SHR opens minus v(sense) when SHS opens
     - tests/test_frame.py with a known droop; column bench
     - the droop test passes; the column bench uses the rule
   * - R5
     - serious
     - ripple reached the floating sense node through the n-well and ctail (2.6 %, 35 dB)
     - 30 fF sense node; pixel and feedback n-wells on vwell, an RC copy of AVDD (case S2); amplifier rejection from an AC run
     - supply_ac bench (AC of v(sense0) and v(col)); psrr bench at every corner
     - coupling 0.01 to 0.77 %; rejection 36.1 to 41.8 dB (signoff run)
   * - R6
     - serious
     - the Miller slew of 2.5 to 3.4 V/us was left out of the settling budget
     - input pair near gm/ID 8, Itail 12 uA, Cc 1.2 pF
     - settle bench prints the follower-gate slope
     - 8.3 V/us at ss_hot, 9.4 to 11.7 V/us elsewhere (sim)
   * - R7
     - serious
     - a pixel released while its input device was cut off kept a signal-dependent reset level
     - RST high for 0.55 us (ticks 22 to 33)
     - column bench prints reset_dark_bright_mv
     - 0.07 to 0.10 mV between bright and dark rows (signoff run)
   * - R8
     - serious
     - the buffer offset needs load gm under 0.4 of the input gm, and a 20-sample sigma reads high
     - folded first stage, 200 um2 input devices, long sinks at 0.3 V overdrive
     - offset row, 20 samples at every corner; make mismatch with 300 samples
     - sigma 0.71 to 0.75 mV (signoff run); the 300-sample run is not made yet
   * - R9
     - serious
     - gain was judged at tt only, faults aimed at gain, and 2-core CI not estimated
     - gain and offset at every corner; faults aimed at short benches; CPU time recorded
     - CPU record printed by make test
     - 140 CPU minutes in all, 24 minutes on 8 cores (signoff run)
   * - R10
     - minor
     - VRST at 1.5 V left 32 mV for the follower at ss_cold
     - VRST 1.40 V, range 1.35 to 0.15 V
     - settle bench prints stage2_headroom_mv (stage-2 output against AVDD - 0.2 V while RST is high)
     - 294 mV at tt, -133 mV at ss_cold during the reset overshoot (sim); still open
   * - R11
     - minor
     - HV gates are rated 3.3 V while the supply reaches 3.6 V
     - devices on the full supply use L of 0.6 um (NMOS) and 0.5 um (PMOS); excursion stated
     - datasheet section 3
     - stated
   * - R12
     - noted
     - a pixel far beyond full scale folds back toward black
     - stated in the datasheet; an anti-eclipse clamp comes first once the specification stands
     - the model ramp beyond full scale, not built yet
     - stated; no run yet

2 Second review
===============

The second review worked four cases through the plan by reading. Each case
was then run on the first cut, and the table below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 9 24 24 20 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result so far
   * - S1
     - serious
     - ripple held on a pixel since its previous reset adds to the CDS error, and a 40 us frame hides it (factor up to 2.28)
     - the psrr bench moves the previous reset by an eighth of a period against the sampling phases and judges the worst combination
     - psrr bench: two previous-reset groups, two ripple phases, four rows each
     - 36.1 dB worst, at ff_cold (signoff run); fixed
   * - S2
     - serious
     - 1 % coupling onto the sense node is out of reach with a pixel that meets headroom and slew
     - n-wells of the pixels and of Mfb on vwell (1.65 MOhm, 10 pF, about 10 kHz)
     - supply_ac bench and its own row sense_coupling; psrr bench
     - 5 % before, 0.01 to 0.77 % after (sim and signoff run); fixed
   * - S3
     - serious
     - the buffer's input pair has no headroom at 0.15 V with mirror loads
     - folded first stage, input drains near 0.45 V
     - loop_buf at 0.10, 0.80 and 1.45 V; gain and frame benches over the range
     - stable at all three inputs at every corner (signoff run); fixed
   * - S4
     - serious
     - nonlinearity is not rerun on the extracted core
     - the ramp bench joins the benches rerun on the extracted core, at every corner
     - ramp bench
     - not built yet: the core is not drawn, and the pending item core holds it

3 Findings of the first cut
===========================

The first cut brought out the findings below, which the plan did not have.

.. list-table::
   :header-rows: 1
   :widths: 5 9 24 24 20 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result so far
   * - N1
     - serious
     - selecting a row drops its sense node by about 0.17 of the ctail step, so a pixel integrated to 0.15 V reads below the column's range
     - none yet; the datasheet states the smaller photodiode swing
     - settle and column benches keep lit pixels 0.2 V higher
     - 0.2 to 0.25 V drop at tt and ss_hot (sim); open
   * - N2
     - serious
     - at ss_cold a switch closed before VBOOT had settled, its battery pulled VBOOT to 0.8 V, and the next switch turned on with its gate below ground for ten rows
     - 2 pF reservoir on VBOOT and a 2 uA follower; benches release the sequencer 3 us after the ramp
     - gain and ramp benches at ss_cold
     - gain and ramp met at ss_cold (signoff run); fixed
   * - N3
     - serious
     - the well filter's power-up bypass stayed on for tens of microseconds, so vwell carried the whole ripple
     - bypass gate filter cut from 8 us to 0.8 us
     - psrr bench, ripple started after the bypass turns off
     - rejection from 17 dB to 38.4 dB at tt (sim); fixed
