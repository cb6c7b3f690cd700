======================================
Tsuru design review
======================================

The plan was reviewed before any circuit existed, and a second review of
the plan added four cases. Each finding is kept below with its failing case,
its severity, the fix or the reason for none, and the run that covers it.
Results name the run and say whether they come from the schematic, the
model or an extracted layout. Runs named ``sim`` are single ``signoff sim``
runs at one corner; runs named ``signoff run`` are whole runs of
``signoff/tsuru.toml``.

1 First review
==============

The table below lists the findings of the first review.

===  ========  ===============================================  ==================================================  ==============================================  ==================================================
No.  Severity  Failing case                                     Fix                                                 Covered by                                      Result so far
===  ========  ===============================================  ==================================================  ==============================================  ==================================================
R1   blocking  VBOOT followed AVDD, so the switch gate reached  VBOOT from a PMOS follower on an IBIAS-fed diode,   stress bench at every corner with the column    R1_RESULT
               3.8 V at tt and 4.1 V at ff_cold                 referred to ground; column at most 1.40 V           at VRST; vboot bench sweeps AVDD 3.0 to 3.6 V
R2   serious   after a sequencer reset no row was selected and  in reset the sequencer selects row 0 and holds      stress bench: rst_n pulse after a dark row      R2_RESULT
               the open loop drove the column to 2.2 V          SHS, SHR and RST low                                (the Icarus reset test is not built yet)
R3   serious   the judged frame was also the power-up run       all RST lines high and the sequencer in reset      column bench: ramp, RST held, then a 16-row     R3_RESULT
                                                                through the ramp, then the judged frame            frame; power-up printed as powerup_us
R4   serious   a swing taken from the reset release missed      the swing is v(sense) when SHR opens minus         tests/test_frame.py with a known droop;         the droop test passes; column bench uses it
               the photocurrent droop (1.9 % FS)                v(sense) when SHS opens                            column bench
R5   serious   ripple reached the floating sense node through   30 fF sense node; pixel and feedback n-wells on    supply_ac bench (AC, v(sense0) and v(col));     R5_RESULT
               the n-well and ctail (2.6 %, 35 dB)              an RC-filtered vwell (second review, case 2);      psrr bench at every corner
                                                                amplifier rejection from an AC run
R6   serious   Miller slew of 2.5 to 3.4 V/us was missed        input pair near gm/ID 8, Itail 12 uA, Cc 1.2 pF    settle bench prints the follower-gate slope     R6_RESULT
R7   serious   a pixel released while its input device was      RST high for 0.55 us (ticks 22 to 33)              column bench prints reset_dark_bright_mv        R7_RESULT
               cut off kept a signal-dependent reset level
R8   serious   buffer offset needs load gm under 0.4 of the     folded first stage, 200 um2 input devices, long   offset row, 20 samples at every corner;          R8_RESULT
               input gm; a 20-sample sigma reads high           sinks at 0.3 V overdrive                           make mismatch (300 samples)
R9   serious   gain judged at tt only; faults aimed at gain;    gain and offset at every corner; faults aimed at   CPU record printed by make test                 R9_RESULT
               2-core CI not estimated                          short benches; CPU time recorded
R10  minor     VRST at 1.5 V left 32 mV for the follower at     VRST 1.40 V, range 1.35 to 0.15 V                  settle bench prints stage2_headroom_mv (stage-  R10_RESULT
               ss_cold                                                                                             2 output against AVDD - 0.2 V, RST high)
R11  minor     HV gates are rated 3.3 V, the supply reaches     devices on the full supply use L of 0.6 um (NMOS)  datasheet section 3                             stated
               3.6 V                                            and 0.5 um (PMOS); excursion stated
R12  noted     a pixel far beyond full scale folds back         stated in the datasheet; an anti-eclipse clamp     the model ramp beyond full scale (not built     stated; no run yet
                                                                comes first after the specification stands        yet)
===  ========  ===============================================  ==================================================  ==============================================  ==================================================

2 Second review
===============

The second review worked four cases through the plan by reading. Each was
then run on the first cut.

===  ========  ===============================================  ==================================================  ==============================================  ==================================================
No.  Severity  Failing case                                     Fix                                                 Covered by                                      Result so far
===  ========  ===============================================  ==================================================  ==============================================  ==================================================
S1   serious   ripple held on a pixel since its previous reset  psrr bench sweeps the previous reset by an eighth  psrr bench, two groups of previous reset times  S1_RESULT
               adds to the CDS error, and a 40 us frame hides   of a period against the sampling phases and        and two ripple phases, four rows each
               it (factor up to 2.28)                           judges the worst combination
S2   serious   1 % coupling onto the sense node is out of       n-wells of the pixels and of Mfb on vwell, an RC   supply_ac bench; psrr bench                     S2_RESULT
               reach with a pixel that meets headroom and slew  copy of AVDD (1.65 MOhm, 10 pF)
S3   serious   the buffer's input pair has no headroom at       folded first stage, input drains near 0.45 V       loop_buf at 0.10, 0.80 and 1.45 V; gain and     S3_RESULT
               0.15 V with mirror loads                                                                            frame benches over the range
S4   serious   nonlinearity is not rerun on the extracted core  the ramp bench joins the benches rerun on the      ramp bench                                      still open: the core is not drawn yet, and the
                                                                extracted core, at every corner                                                                     ramp row is listed as pending for it
===  ========  ===============================================  ==================================================  ==============================================  ==================================================

3 Findings of the first cut
===========================

The first cut brought out the findings below, which the plan did not have.

===  ========  ===============================================  ==================================================  ==============================================  ==================================================
No.  Severity  Failing case                                     Fix                                                 Covered by                                      Result so far
===  ========  ===============================================  ==================================================  ==============================================  ==================================================
N1   serious   selecting a row drops its sense node by about    none yet; the datasheet states the smaller         settle bench (the lit row is set 0.2 V high)    N1_RESULT
               0.17 of the ctail step, so a pixel integrated    photodiode swing
               to 0.15 V reads below the column's range
N2   serious   at ss_cold a switch closed before VBOOT had      2 pF reservoir on VBOOT and a 2 uA follower;       gain and ramp benches at ss_cold                N2_RESULT
               settled, its battery pulled VBOOT to 0.8 V and   benches release the sequencer 3 us after the ramp
               the next switch turned on with its gate below
               ground for ten rows
N3   serious   the well filter's power-up bypass stayed on for  bypass gate filter cut from 8 us to 0.8 us         psrr bench, ripple started after the bypass     N3_RESULT
               tens of us, so vwell carried the whole ripple                                                        turns off
===  ========  ===============================================  ==================================================  ==============================================  ==================================================
