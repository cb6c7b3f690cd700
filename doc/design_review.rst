======================================
Tsuru design review
======================================

The plan was reviewed before any circuit existed, a second review of the
plan added four cases, and later reviews read the first cut, the remaining
plan and the signed-off column. Each finding is kept below with its failing case,
its severity, the fix or the reason for none, and the run that covers it.
Results name the run and say whether they come from the schematic, the
model or an extracted layout. In sections 1 to 3, runs marked sim are
single ``signoff sim`` runs of one bench and runs marked signoff run are the
whole run of ``signoff/tsuru.toml`` on the first cut, all on the schematic.
Sections 4 to 6 name their own runs.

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
     - stress bench with an rst_n pulse after a dark row; the sequencer bench's mid-row rst_n pulses and the Icarus reset test
     - pulse run at every corner, largest pair as in R1 (signoff run); three mid-row pulses each leave row 0 selected and SHS, SHR and RST low, and no output is unknown after reset (``signoff sim`` of sequencer)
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
     - sigma 0.71 to 0.75 mV (signoff run); later 0.827 mV over 300 samples at ss_hot on the final design (make mismatch, doc/mismatch.log)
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
     - 294 mV at tt, -133 mV at ss_cold during the reset overshoot (sim); closed by the drain-bus clamp of T3, 304 mV or more at every corner
   * - R11
     - minor
     - HV gates are rated 3.3 V while the supply reaches 3.6 V
     - devices on the full supply use L of 0.6 um (NMOS) and 0.5 um (PMOS); excursion stated
     - datasheet section 3
     - stated
   * - R12
     - noted
     - a pixel far beyond full scale folds back toward black
     - stated in the datasheet; an anti-eclipse clamp comes first once the specification stands (added, section 7)
     - column bench row at five times full scale; model ramp to twenty full scales (make model-ramp, doc/model_ramp.log)
     - five times full scale reads 1.256 to 1.278 V on the transistors; the model at tt falls back under full scale at 15.4 full scales of a 40 us frame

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
     - 0.0023 to 0.0035 % FS over the four corners on the extracted pixel, foot and bias (section 4 runs); fixed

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
   * - F1
     - serious
     - selecting a row drops its sense node by about 0.17 of the ctail step, so a pixel integrated to 0.15 V reads below the column's range
     - select on the source side as a PMOS, so an unselected input device has no channel to ctail (T11)
     - gain bench prints select_kick_mv and selection_factor; ramp reads down to 0.13 V
     - kick -5.2 to 1.2 mV over the four corners (section 4 runs, extracted); fixed
   * - F2
     - serious
     - at ss_cold a switch closed before VBOOT had settled, its battery pulled VBOOT to 0.8 V, and the next switch turned on with its gate below ground for ten rows
     - 2 pF reservoir on VBOOT and a 2 uA follower; benches release the sequencer 3 us after the ramp
     - gain and ramp benches at ss_cold
     - gain and ramp met at ss_cold (signoff run); fixed
   * - F3
     - serious
     - the well filter's power-up bypass stayed on for tens of microseconds, so vwell carried the whole ripple
     - bypass gate filter cut from 8 us to 0.8 us
     - psrr bench, ripple started after the bypass turns off
     - rejection from 17 dB to 38.4 dB at tt (sim); fixed

4 Review of the first cut
=========================

The first cut was read as a netlist, its column waveforms at tt were
plotted, and every bench was checked against the definition of its row.
The findings are listed below with their outcome. Unless a result says
otherwise it comes from the extracted pixel, column foot and bias with the
sample-and-hold as a schematic, in the single ``signoff sim`` runs of every
bench at each corner that section 4 of the datasheet lists.

.. list-table::
   :header-rows: 1
   :widths: 5 9 24 24 20 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - T1
     - serious
     - the held 1 ns pair voltage read 3.602 V at ff_cold, and the window hid a 3.81 V instantaneous peak (boot switch bottom plate) and 3.74 V held 0.2 ns (latch node)
     - level-shifter stages on a rail 30 mV under AVDD; wider XMpoff and small capacitors on pulldown, release and the bottom plate; latch dummies; the peak printed as vpair_peak_v and held by the row switch_peak (3.7 V)
     - stress bench at every corner and at the ss, -40 C, 3.6 V crossing
     - held 3.041 to 3.600 V (ff_cold is AVDD itself), peak 3.045 to 3.644 V over the four corners; at the ss, -40 C, 3.6 V crossing 3.5999 V held and 3.653 V peak (make crossings, doc/crossings.log)
   * - T2
     - serious
     - noise 475 to 490 uV; the buffers gave 365 uV and the tracking path was taken at the column line up to 1 GHz
     - tracking path taken at the sampling capacitor with the switch on (its channel noise counted again in kT/C); buffer Rz 15 kOhm on the o1 side, Cc 1.35 pF, output capacitor, filtered output bias
     - noise bench at every corner, each part printed
     - 366 to 401 uV at 105 C over the four corners; buffers 227 to 248 uV, tracking path 260 to 289 uV
   * - T3
     - moderate
     - the reset step overshot VRST by 0.23 V at tt and stage 2 reached its rail at ss_cold (-133 mV)
     - drain-bus clamp in the column foot; stage2_headroom held by a row of the project (at least 0)
     - settle bench, stage2_headroom_mv and reset_overshoot_mv
     - headroom 305 to 994 mV, overshoot 5 to 17 mV over the four corners
   * - T4
     - moderate
     - loop_col and supply_ac reached their operating point only by the transient fallback
     - 1 GOhm from the sampling node to the column for the held charge; the departure of the column from the sense node printed and held to 10 mV by two rows of the project
     - loop_col, supply_ac, loop_core
     - operating points of loop_col, supply_ac and loop_core converge without the fallback; departure 0.08 to 0.15 mV at every corner
   * - T5
     - moderate
     - at 105 C the frame error fell with row index, and vwell sat 22 mV low until the sequencer started
     - the well-bypass gate filter now runs from AVDD (it had drained vwell); the row errors did not move with it and come from the reset channel's first sample and the lag of bright rows
     - column bench prints powerup_us and well_gap_mv
     - vwell within 3.6 to 4.4 mV of AVDD over the frame (well_gap_mv); frame error 0.022 to 0.052 % FS; power-up 1.7 to 1.9 us
   * - T6
     - minor
     - the rejection command ran its seven cases one after another, 670 s at one corner
     - six cases side by side, one ngspice thread each; the row-supply diagnostic taken as both supplies minus AVDD alone
     - CPU and wall-time record of the CI log
     - six runs side by side. Listing the rejection bench first in signoff/tsuru.toml did not move it, because signoff starts the benches in the order of the locked rows. The whole run of both configurations took 46 minutes on 8 cores (.ci/run in a clean clone, 29,300 s of ngspice analysis time, which is elapsed time and not CPU (W6), of which rejection 14,000 s and the 80 gain samples 7,200 s), and 50 minutes in a second clean clone with the model bench running its two simulations side by side (34,600 s); a third clean clone, after a clean-up of the measurement code that changed no deck, took 54 minutes (37,500 s, rejection 17,100 s), 8 % more ngspice time than the second for the same decks. CI is bound by CPU time, so 30 minutes needs about a third less of it, and the extracted rejection runs (about 12 minutes each with six side by side) are the place to take it from; carried on as W5 in section 6
   * - T7
     - minor
     - no transistor run reads a full-scale or saturated pixel in the frame
     - the kit's diode stalled at 3 n kT/q of reverse bias, where its transit-time charge jumps, so the column bench sets that charge to zero; row 2 reads at full scale, row 4 at five times full scale is left out of the frame error, and its output is held by the row overexposed_output (at least 1.2 V)
     - column bench at every corner (largest judged swing at least 1.2 V, or the measurement fails)
     - full-scale swing 1.225 to 1.232 V, read 2.1 to 3.5 mV high; five times full scale reads 1.256 to 1.278 V; frame error 0.18 to 0.29 % FS
   * - T8
     - serious
     - the ramp spanned 0.88 to 0.92 V, the gain rows 0.13 to 0.99 V and the settling step about 1.1 V, against a 1.2 V range
     - lights that take each node to a set level and fade out above it; the ramp reads ten levels from 1.25 V to 0.13 V and fails under a 1.2 V span or nine reads; settling step of 1.2 V or more
     - ramp, gain and settle benches at every corner
     - ramp spans 1.25 V in ten reads at every corner, nonlinearity 0.0023 to 0.0035 % FS; settling steps 1.24 V or more
   * - T9
     - serious
     - the previous reset moved over only 90 degrees of the ripple, and a two-term fit put the worst combination at 34.6 to 35.7 dB at ff_cold
     - two groups of runs move the previous reset by a quarter period against four sampling phases; a least-squares fit of the sampling and held terms gives the worst pair, and the fit's residual must stay under 30 % of it
     - psrr bench at every corner; tests/test_psrr.py
     - fit residual under 12 uV against 0.5 to 0.6 mV of worst error
   * - T10
     - serious
     - every judged rejection case kept the row-driver supply clean
     - ripple on AVDD and the row supply together, in phase, in every judged case; AVDD alone printed; a 60 fF sense capacitor and a 0.3 um reset device against the reset gate's ripple injection
     - psrr bench at every corner
     - 38.6 to 39.6 dB over the four corners, the row supply alone 40.0 to 40.7 dB and AVDD alone 45.5 to 53.3 dB
   * - T11
     - serious
     - the offset referred to the sense node after selection, and the selection kick's mismatch (0.8 to 1.7 mV sigma) stayed in the output unseen
     - select on the source side as a PMOS driven low; offset taken as the dark output of a row that follows another, against its level before selection; the ramp's pixel follows a dark row
     - gain bench, 20 samples at every corner; make mismatch (300 samples at ss_hot, doc/mismatch.log)
     - selection factor 0.0009 to 0.0086, dark kick -5.2 to 1.2 mV; offset sigma 0.75 to 0.80 mV over 20 samples at each corner and 0.827 mV over 300 at ss_hot (datasheet section 4.1)
   * - T12
     - minor
     - the loop measurement folded the low-frequency phase, so a loop with the wrong sign passed
     - the measurement fails when the low-frequency loop phase is more than 90 degrees from zero, and a test expects that failure
     - tests/test_loop.py; loop_col, loop_buf, loop_core
     - the inverted loop fails in the test; the loops pass at every corner

5 Review of the remaining plan
==============================

The remaining plan was read against the sign-off rules before the drawn
core, the model and the logic were built. The findings that bear on the
drawn core were closed with it, and the others with the model and the
sequencer. All are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Result
   * - P1
     - blocking
     - a circuit fault patched into a drawn block's SPICE changes nothing that is simulated
     - the circuit fault is planted in sh_buffer (a Cc entered as 3 um square), aimed at loop_buf; the layout fault is a patch to the core script
     - the fault drives loop_buf to -33 deg of phase margin at tt and -35.5 deg at ff_cold (``signoff sim`` on a patched copy), and signoff run plants it
   * - P2
     - serious
     - a model fixed at a gain of 1.000 meets model_gain
     - the model takes fitted slopes of a block run and is judged by an own row at 0.02 % (model_gain_resolution); its fitted pedestal is bounded at tt by an own row (model_pedestal), aimed at by the planted fault boot_switch_width_digit
     - gain error 0.00007 to 0.0020 % against the gain bench's three rows at the four corners, and the model's ramp gain within 0.032 % of the same (the clean-clone signoff run, extracted leaves); pedestal -1.56 to -2.11 mV; the fault took the pedestal to -14.8 mV at tt (``signoff sim`` on a patched copy). The transistor gains are 0.99986 to 1.00023, so a gain fixed at 1.000 would meet 0.02 % at three corners, and the pedestal row is the one that catches a slip
   * - P3
     - serious
     - at ff_cold an instantaneous 3.6 V bound leaves 0.1 mV for an edge
     - the locked figure stays the held one, and the instantaneous peak is the own row switch_peak at 3.7 V
     - switch_peak 3.644 V at ff_cold, met
   * - P4
     - serious
     - rejection at ff_cold had 9 uV of margin before extraction
     - sense capacitor and smaller reset device; psrr run at ff_cold on the extracted pixel before every bench switched
     - 38.7 dB at ff_cold on the extracted leaves in that run (``signoff sim`` of psrr, before the last pixel changes), then as T10
   * - P5
     - minor
     - CI grows past 30 minutes with serial steps
     - the crossings configuration lies outside signoff/; faults aim at loop_buf and the core's rule row; six rejection runs side by side
     - 46 minutes on 8 cores with both configurations (core.toml 30 s), with the model bench, the sequencer bench, the flow and four faults; over the 30 minutes aimed at; see T6

6 Review of the signed-off column
=================================

The signed-off column was read as netlists, benches, layout script and
extracted netlists, and its drawn core was measured. The findings below,
and N2 of the review of the next phase, were closed as listed. Unless a
result says otherwise it comes from the drawn core's extraction
(capacitance only, its routing included) with the sample-and-hold as its
schematic, in the clean-clone CI run that section 6 of the datasheet names (commit 251ab70).

.. list-table::
   :header-rows: 1
   :widths: 5 9 24 24 20 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - W1
     - serious
     - every bench joined the separately extracted pixel, foot and bias by ideal nets, so the core's 14 Metal3 tracks, its Metal4 straps and their couplings (cdrain to ctail 3.8 fF, fb to ibias 1.9 fF) reached only loop_core
     - the drawn core holds all sixteen pixels, drawn from the one pixel cell, and is the only drawn cell of signoff/tsuru.toml, so every bench simulates its flat extraction; the benches' netlists hold no pixel, col_amp or bias definition
     - ramp, settle and psrr at ss_hot and ff_cold on both netlists (datasheet section 4.7); every bench of the CI run
     - on the core nonlinearity and settling move by less than their last digit, and rejection loses 0.4 to 0.5 dB, mostly on the row-supply path (38.26 dB at ff_cold with the old bench); not mended, because the row kept 2.3 dB
   * - W2
     - serious
     - noise added kT/C of a fixed 1 pF, took its tracking part from copies of the switch and Cs, never divided by the gain, and a test accepted a dead tracking path
     - the noise bench tracks through the real column and sh_channel (level shifter, boot switch, Cs and buffer), with the battery's charge set at DC through a noiseless 1 GOhm; Cs is read from the run's cap_cmim instance; every part is divided by the column gain (and the buffers' by their own gain) measured in the run; the estimate fails when the switch's share lies outside half to twice 2kT/Cs
     - noise bench at every corner, each part printed; tests of a dead path and of a switch share too small and too large
     - 371, 356, 356 and 389 uV rms at 105 C (tt, ss_hot, ss_cold, ff_cold), Cs 1004, 1104, 1104 and 904 fF, switch share 0.66 to 0.67 of 2kT/Cs; met
   * - W3
     - moderate
     - rejection was judged at one pixel level
     - dark, mid-scale and full-scale rows interleaved in one run a corner, one fit with a shared held term and a sampling term per level, judged on the worst level and phase combination
     - psrr bench at every corner
     - 39.30, 39.55, 39.50 and 39.42 dB, set by the dark rows at every corner (mid-scale 39.43 to 39.91 dB, full scale 39.76 to 40.24 dB); fit residual at most 7 % of the worst error; met
   * - W4
     - minor
     - setup slack was judged at the slow corner only and hold at the fast only
     - each slack is the worst of both corners, each corner printed
     - flow bench; unit tests with the corners' reports swapped
     - setup 39.12 ns (slow; fast 39.63 ns), hold 0.178 ns (fast; slow 0.431 ns)
   * - W5
     - serious
     - CI took 53 to 65 minutes on 8 cores against its 30-minute aim
     - rejection in one settled run a corner, its AVDD-alone and row-supply-alone cases in ``make psrr-diagnostics``; gain samples from a settled operating point with a 10 ns step ceiling; nothing that gates removed
     - CPU and wall time of every bench in the CI log
     - 26 minutes on 8 cores (1,566 s) for both configurations in a clean clone of 251ab70, down from 53 to 65 (earlier attempts on d54e0ac and 23c1821 took 27 and 31 minutes, datasheet section 6); gain samples settled and with a 10 ns ceiling, and ramp and column with a 10 ns ceiling, moved no judged figure by a tenth of its margin (datasheet section 6.1); the gain bench is over its CPU share by 1,327 s and written down there
   * - W6
     - moderate
     - the CI record printed ngspice's elapsed analysis time as CPU
     - every deck ends by printing its own ngspice process's user, system and wall time (tsuru/cpu_probe.py), every command bench its own with its children's CPU, and tsuru/cpu_record.py prints CPU and wall time per bench and sets the CPU against the plan's budgets
     - CI log; unit tests of the record
     - 9,983 s of CPU over all benches against the 12,000 s budget, each bench's CPU and wall time beside its share (datasheet section 6)
   * - N2
     - serious
     - three levels at eight fit points each would make each rejection run 2.6 times longer
     - the levels share one run and one held term, so a corner is one settled run of 16 rows
     - psrr bench CPU in the CI log
     - 1,790 s of CPU for the four corners against 3,600 s, the longest run 386 s of wall time

7 Pixel at pitch and overexposure
=================================

The findings L1 to L4 of the review of the signed-off column, N5 of the
review of the next phase and R12 of the first review were closed with the
pixel drawn at its 10 um pitch. Unless a result says otherwise it comes from
the clean-clone CI run of commit fd54d01, on the drawn core's extraction
with the sample-and-hold as its schematic. F4 and F5 were found on the
drawn pixel afterwards, and F4's result names its own run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 24 24 20 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - L1
     - serious
     - the feedback half (XMfb, XMfbsel) lay bare in the foot, while the pixel input sat under TopMetal1, Metal5 and the MIM's edge, at another distance to its well's edge, with no dummies
     - the feedback half is a copy of the pixel cell at the foot of the column (sense node on fb, select and reset on ground, drain on the mirror node), with pixel 0 on one side and a dummy pixel on the other; the MIM lies off every input gate
     - ``make halves`` on the core's and the array's extraction (datasheet section 4.2); gain bench offset at every corner
     - the copy's gate net carries 3.848 fF of wiring against 3.825 and 3.823 fF on pixels 0 and 7, each coupling within 0.003 fF but the row lines of the cell below; offset sigma 0.88 to 0.98 mV (limit 1.5 mV) over 20 samples
   * - L2
     - serious
     - the pixel did not tile (rst and sel short of the cell, stubs outside the pitch, Metal5 over the photodiode's place, no photodiode drawn, no fill factor)
     - a 10 by 10 um cell with the kit's n+ photodiode (6.28 by 4.52 um) uncovered but for its contact, rst and sel across the cell on Metal3, five Metal4 buses from edge to edge; the benches take the photodiode from the extraction and their lights from the measured 74 fF
     - DRC and LVS of pixel, pixel_array (16 by 3) and core in signoff/core.toml; ramp, gain and frame span checks
     - clean and matched; fill factor 28.4 % against 30 % of the 0.35 um original; sense capacitor 53 fF, not the 60 fF planned, so rejection lost margin and the reset lines' fall became a requirement (datasheet section 2)
   * - L3
     - serious
     - a sense node at five times full scale fell to -0.42 V and forward-biased the reset N+ 0.62 um from the n-well on vwell
     - anti-blooming: the reset lines rest at vab, a replica of the reset device's threshold from the bias, so the reset device carries the photocurrent; a p+ strip on ground stands between the reset N+ and the n-well
     - column bench rows at five and twenty times full scale at every corner (overexposed_sense_floor, overexposed_well, overexposed_neighbours, overexposed_next_frame)
     - lowest sense node -43 to -80 mV (row at -200 mV); well gap 8.8 to 9.2 mV (row at 15 mV); neighbours within 0.27 to 0.41 % FS (row at 1.5 %); the next frame's same pixels within 0.002 to 0.008 % FS
   * - L4
     - minor
     - extracted resistor bodies leave floating nets
     - none needed; on the drawn core the noise bench's and the model block run's operating points converge only with rshunt at 1 TOhm, now set in both decks (design failures 9.6)
     - noise bench at every corner
     - noise 352 to 385 uV rms
   * - N5
     - serious
     - dummy pixels with no row driver would float on their photodiodes to zero bias
     - dummy reset and select lines tied to AVDD in the layout and in spice/core.sp, so their sense nodes sit at VRST once AVDD is up; every transient bench sets the photodiodes' transit-time charge to zero, because during a supply ramp a dummy's node sits near zero bias and stalled the step there (design failures 9.5)
     - LVS of the core; every transient bench
     - matched; no bench stalls
   * - R12
     - noted
     - a pixel far beyond full scale folded back toward black
     - anti-eclipse: a follower clamp on the column line, enabled from SHR closing until 80 ns after it opens, holds the reset sample no lower than 0.11 to 0.14 V under VRST; the model follows both clamps; while the clamp held until the next SHS, the row after a clamped one read 11.8 mV off (design failures 9.3)
     - column bench rows (overexposed_output); model ramp to twenty full scales (make model-ramp, doc/model_ramp.log)
     - 1.249 to 1.289 V at five and twenty times full scale on the transistors; the model at its default parameters reads at least full scale from 1.1 to 20 full scales (doc/model_ramp.log)
   * - F4
     - serious
     - a dark row after an overexposed one read up to 0.39 % FS off, its buffer starting at the rail
     - 22 mV column-line floor (design failures 9.8)
     - column bench, overexposed_dark_settling
     - 0.066 % FS at worst (ss_hot), CI run of 08656b8
   * - F5
     - minor
     - signal settling stated for a falling column only, no load for OUTS and OUTR
     - falling step named, stretch claim withdrawn, 0.5 pF in the ports table
     - datasheet sections 2 and 4
     - documents only
