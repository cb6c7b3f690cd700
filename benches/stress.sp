Tsuru stress: sample-and-hold channels through full-scale cycles
* ------------------------------------------------------------------------------
* stress.sp: device voltages of both sample-and-hold channels
* ------------------------------------------------------------------------------

.param settled=0 tramp=2u tinit=4u tstart=5u tpulse=15.0u tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* Rows 0 and 2 swing full scale and rows 1 and 3 stay dark. After dark row
* 3 an rst_n pulse restarts the frame, which reads row 0 again at full
* scale. Each light stops once its row is read, and fades out between
* 0.20 V and 0.15 V on its node, because with bcs capacitors or at ff and
* 105 C a plain current took the node to zero bias, where the kit's diode
* stalls the transient.
Bphoto0 sense0 gnd i=((time < 7.6u ? 52n : 0) + (time > 15u && time < 16.5u ? 35n : 0))
+                  * min(1, max(v(sense0) - 0.15, 0) / 0.05)
Bphoto2 sense2 gnd i=(time < 12.6u ? 15n : 0) * min(1, max(v(sense2) - 0.15, 0) / 0.05)

.control
* diode transit-time charge off, as in the column bench
altermod darea tt=0
altermod dperim tt=0
tran 2n 21.2u
write stress.raw
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
