Tsuru column: supply ramp, then one 16-row frame
* ------------------------------------------------------------------------------
* column.sp: whole column with sequencer, 16-row frame
* ------------------------------------------------------------------------------

.param settled=0 tramp=2u tinit=4u tstart=15u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* ------------------------------------------------------------------------------
* Photocurrents
* ------------------------------------------------------------------------------
* Row k reaches its planned swing by its signal sample, taken on the 74 fF
* that the photodiode, the sense capacitor, the gate and the wiring give at
* mid-range in the extracted core (measured from the slope of the lit rows
* at tt), and its light is cut at the end of the row. Rows alternate dark
* and bright for the reset-level check.

* Rows 1 and 4 are lit at twenty and five times the full-scale
* photocurrent, 1.2 V on 74 fF over the 39.55 us exposure of a frame
* (2.25 nA), until the end of their row. Both saturate long before the
* read, where their reset devices hold them above forward bias, and the
* twenty-fold one also drops 0.27 V between RST falling and SHR opening,
* which the anti-eclipse clamp catches. The frame reads on into the next
* frame's first five rows, where both pixels are dark.

* Rows 2 and 5 are dark, read right after an overexposed row, whose held
* signal sample lies at the column's floor. Row 11 is dark after the
* full-scale row 10 and is their reference.

* Rows 3 and 10 read at full scale. Their light fades out near 0.14 V on
* the node, so the swing reaches 1.2 V whatever the corner's sense
* capacitance.

Bphoto0  sense0  gnd i=(time < 17.525u ? 5.7445n : 0)
Bphoto1  sense1  gnd i=(time < 20.025u ? 45.08n : 0)
Bphoto2  sense2  gnd i=0
Bphoto3  sense3  gnd i=(time < 25.025u ? 6.75n : 0) * 0.5 * (1 + tanh((v(sense3) - 0.14) / 0.01))
Bphoto4  sense4  gnd i=(time < 27.525u ? 11.27n : 0)
Bphoto5  sense5  gnd i=0
Bphoto6  sense6  gnd i=(time < 32.525u ? 1.6265n : 0)
Bphoto7  sense7  gnd i=(time < 35.025u ? 0.9583n : 0)
Bphoto8  sense8  gnd i=(time < 37.525u ? 1.1765n : 0)
Bphoto9  sense9  gnd i=(time < 40.025u ? 1.0015n : 0)
Bphoto10 sense10 gnd i=(time < 42.525u ? 3.2n : 0) * 0.5 * (1 + tanh((v(sense10) - 0.14) / 0.01))
Bphoto11 sense11 gnd i=0
Bphoto12 sense12 gnd i=(time < 47.525u ? 1.5680n : 0)
Bphoto13 sense13 gnd i=(time < 50.025u ? 0.2822n : 0)
Bphoto14 sense14 gnd i=(time < 52.525u ? 1.0682n : 0)
Bphoto15 sense15 gnd i=(time < 55.025u ? 0.5071n : 0)

.control
* The kit's n+ diode stalls the transient at 3 n kT/q of reverse bias, where
* ngspice moves from its forward to its reverse equation and the 0.7 us
* transit-time charge jumps. The drawn dummy pixels' sense nodes sit there
* until AVDD lifts their reset gates, and a settle run crawled at 0.44 us.
* That charge is 0.3 fF at 10 nA, so every transient bench sets it to zero.
altermod darea tt=0
altermod dperim tt=0
save v(shs) v(shr) v(outr) v(outs) v(xcolumn.col) v(vrst) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7) v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15) v(avdd_s) i(vavdd) v(vddl_s) i(vvddl) v(avdd) v(xcolumn.vwell)
* 10 ns step ceiling, taken after a comparison with 2 ns at every corner
tran 10n 67.6u
wrdata frame.txt v(shs) v(shr) v(outr) v(outs) v(xcolumn.col) v(vrst) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7) v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15)
wrdata power.txt v(avdd_s) i(vavdd) v(vddl_s) i(vvddl)
wrdata well.txt v(avdd) v(xcolumn.vwell)
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
