Tsuru ramp: one pixel read at ten levels, each after another row
* ------------------------------------------------------------------------------
* ramp.sp: nonlinearity of one pixel over its range
* ------------------------------------------------------------------------------

.param settled=0 tramp=2u tinit=9.8u tstart=4.8u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp

* Rows 0 and 1 in turn, 2.5 us each. Pixel 1 stays dark, so every read of
* pixel 0 follows another row and carries the kick of its selection.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic_ramp"]

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
* Pixel 0 is read in rows 2, 4 ... 20. Row 0 is a dark warm-up and row 2 the
* judged dark read. Every reset line is held until 9.8 us, during row 1, so
* the dark read integrates 1 us of dark current and not 4.35 us, which took
* 0.09 V off the span at 105 C.

* For each later read the light is on from the start of the row before it
* until just after its signal sample, and takes the sense node to a level
* that steps from 1.25 V down to 0.13 V. It is 90 nA down to about 60 mV over
* the level and then fades out smoothly, so each level holds at every corner
* and the node never nears the zero bias where the kit's diode stalls the
* transient. At 105 C a level of 0.10 V stalled it when the row was selected.

Bphoto0 sense0 gnd i=(time > 12.325e-6 && time - 2.325e-6 - 5e-6 * floor((time - 2.325e-6) / 5e-6) < 3.55e-6 ? 90n : 0)
+                  * 0.5 * (1 + tanh((v(sense0) - (1.39 - 0.14 * (floor((time - 2.325e-6) / 5e-6) - 1)) - 0.035) / 0.01))

.control
* diode transit-time charge off, as in the column bench
altermod darea tt=0
altermod dperim tt=0
save v(shs) v(shr) v(outr) v(outs) v(sel0) v(sense0) v(sense1)
* 10 ns step ceiling, taken after a comparison with 2 ns at every corner
tran 10n 57.35u
wrdata ramp.txt v(shs) v(shr) v(outr) v(outs) v(sel0) v(sense0) v(sense1)
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
