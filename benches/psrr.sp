Tsuru supply rejection: 100 kHz ripple against the row
* ------------------------------------------------------------------------------
* psrr.sp: rejection of AVDD ripple at the CDS output
* ------------------------------------------------------------------------------

.param tramp=2u tinit=7u tstart=13u tpulse=1 tpulse_len=1u ripple=0 tripple=6u ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* Four rows step the sampling instants by a quarter of the ripple period,
* and a second ripple started 1.25 us earlier (45 degrees) fills in eight
* phases. Group b
* moves the pixels' previous reset by an eighth of a period, so the ripple
* held since that reset takes eight phases against the sampling phases too.
* The ripple starts once the well filter's power-up bypass is off, and
* tsuru.psrr runs this deck once for each case, with its own parameters.
Iphoto0 sense0 gnd {30f * 0.6 / (14.025u - tinit)}
Iphoto1 sense1 gnd {30f * 0.6 / (16.525u - tinit)}
Iphoto2 sense2 gnd {30f * 0.6 / (19.025u - tinit)}
Iphoto3 sense3 gnd {30f * 0.6 / (21.525u - tinit)}

.control
save v(shs) v(shr) v(outr) v(outs)
tran 2n 23.3u
wrdata psrr.txt v(shs) v(shr) v(outr) v(outs)
rusage time
.endc
.end
