Tsuru settling: full-scale steps into both phases
* ------------------------------------------------------------------------------
* settle.sp: settling of both samples, phases stretched to 4 us
* ------------------------------------------------------------------------------

.param tramp=2u tinit=4u tstart=5u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp

* Phases stretched to 4 us by the sequencer's tick counts
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic_settle"]

* Row 0 stays dark. Row 1 is lit down to 0.45 V before its row starts and
* then darkened, so its signal and reset phases each see a clean
* full-scale step. Selecting the row drops the sense node by 0.2 to 0.25 V
* as ctail falls, so the column sees about 0.2 V. Lower, the kit's diode
* stalls the transient near zero bias.
Bphoto1 sense1 gnd i=(time > 4.1u && time < 13.3u) ? 1u * max(v(sense1) - 0.45, 0) : 0

.control
save v(shs) v(shr) v(xcolumn.xsignal.cs) v(xcolumn.xreset.cs) v(xcolumn.xfoot.stage2) v(avdd) v(sense1)
tran 1n 21.8u
wrdata settle.txt v(shs) v(shr) v(xcolumn.xsignal.cs) v(xcolumn.xreset.cs) v(xcolumn.xfoot.stage2) v(avdd) v(sense1)
rusage time
.endc
.end
