Tsuru settling: full-scale steps into both phases
* ------------------------------------------------------------------------------
* settle.sp: settling of both samples, phases stretched to 4 us
* ------------------------------------------------------------------------------

.param settled=0 tramp=2u tinit=12.9u tstart=5u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp

* Phases stretched to 4 us by the sequencer's tick counts
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic_settle"]

* Every reset line is held until 12.9 us, through row 0's signal sample and
* just before its reset sample, because at 105 C dark current would
* otherwise take both of row 0's levels, where row 1's steps start, 0.1 V
* lower in these stretched phases.

* Row 0 stays dark. Row 1 is lit down to 0.125 V in the 0.55 us before its
* row starts and darkened just before its selection. Its signal and reset
* phases then each see a clean step of 1.2 V or more. Selection dips the
* node by about 12 mV before it settles 30 mV higher, and a deeper level
* stalls the kit's diode near zero bias.
Bphoto1 sense1 gnd i=(time > 12.95u && time < 13.5u) ? 1u * max(v(sense1) - 0.125, 0) : 0

.control
* diode transit-time charge off, as in the column bench
altermod darea tt=0
altermod dperim tt=0
save v(shs) v(shr) v(xcolumn.xsignal.cs) v(xcolumn.xreset.cs) v(xcolumn.xcore.xfoot_stage2) v(avdd) v(sense1)
tran 1n 21.8u
wrdata settle.txt v(shs) v(shr) v(xcolumn.xsignal.cs) v(xcolumn.xreset.cs) v(xcolumn.xcore.xfoot_stage2) v(avdd) v(sense1)
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
