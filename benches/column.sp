Tsuru column: supply ramp, then one 16-row frame
* ------------------------------------------------------------------------------
* column.sp: whole column with sequencer, 16-row frame
* ------------------------------------------------------------------------------

.param tramp=2u tinit=4u tstart=15u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* ------------------------------------------------------------------------------
* Photocurrents
* ------------------------------------------------------------------------------
* Row k reaches its planned swing by its signal sample, taken on the 88 fF
* that the diode, the sense capacitor and the gate give at mid-range. The light is cut at the end of
* the row, and the brightest row stops near 0.4 V. Each light fades out
* between 0.45 V and 0.35 V on its sense node, because the kit's diode stalls
* the transient near zero bias. Rows alternate dark and bright for the
* reset-level check.

Bphoto0  sense0  gnd i=(time < 17.525u ? 6.8037n : 0) * min(1, max(v(sense0) - 0.35, 0) / 0.1)
Bphoto1  sense1  gnd i=(time < 20.025u ? 0.2590n : 0) * min(1, max(v(sense1) - 0.35, 0) / 0.1)
Bphoto2  sense2  gnd i=(time < 22.525u ? 4.3687n : 0) * min(1, max(v(sense2) - 0.35, 0) / 0.1)
Bphoto3  sense3  gnd i=(time < 25.025u ? 0.5736n : 0) * min(1, max(v(sense3) - 0.35, 0) / 0.1)
Bphoto4  sense4  gnd i=(time < 27.525u ? 2.8683n : 0) * min(1, max(v(sense4) - 0.35, 0) / 0.1)
Bphoto5  sense5  gnd i=(time < 30.025u ? 0.9097n : 0) * min(1, max(v(sense5) - 0.35, 0) / 0.1)
Bphoto6  sense6  gnd i=(time < 32.525u ? 1.9264n : 0) * min(1, max(v(sense6) - 0.35, 0) / 0.1)
Bphoto7  sense7  gnd i=(time < 35.025u ? 1.1350n : 0) * min(1, max(v(sense7) - 0.35, 0) / 0.1)
Bphoto8  sense8  gnd i=(time < 37.525u ? 1.3934n : 0) * min(1, max(v(sense8) - 0.35, 0) / 0.1)
Bphoto9  sense9  gnd i=(time < 40.025u ? 1.1862n : 0) * min(1, max(v(sense9) - 0.35, 0) / 0.1)
Bphoto10 sense10 gnd i=(time < 42.525u ? 1.9072n : 0) * min(1, max(v(sense10) - 0.35, 0) / 0.1)
Bphoto11 sense11 gnd i=(time < 45.025u ? 0.1883n : 0) * min(1, max(v(sense11) - 0.35, 0) / 0.1)
Bphoto12 sense12 gnd i=(time < 47.525u ? 1.8571n : 0) * min(1, max(v(sense12) - 0.35, 0) / 0.1)
Bphoto13 sense13 gnd i=(time < 50.025u ? 0.3342n : 0) * min(1, max(v(sense13) - 0.35, 0) / 0.1)
Bphoto14 sense14 gnd i=(time < 52.525u ? 1.2652n : 0) * min(1, max(v(sense14) - 0.35, 0) / 0.1)
Bphoto15 sense15 gnd i=(time < 55.025u ? 0.6006n : 0) * min(1, max(v(sense15) - 0.35, 0) / 0.1)

.control
save v(shs) v(shr) v(outr) v(outs) v(xcolumn.col) v(vrst) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7) v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15) v(avdd_s) i(vavdd) v(vddl_s) i(vvddl) v(avdd) v(xcolumn.vwell)
tran 2n 55.6u
wrdata frame.txt v(shs) v(shr) v(outr) v(outs) v(xcolumn.col) v(vrst) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7) v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15)
wrdata power.txt v(avdd_s) i(vavdd) v(vddl_s) i(vvddl)
wrdata well.txt v(avdd) v(xcolumn.vwell)
rusage time
.endc
.end
