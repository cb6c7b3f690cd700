Tsuru stress: sample-and-hold channels through full-scale cycles
* ------------------------------------------------------------------------------
* stress.sp: device voltages of both sample-and-hold channels
* ------------------------------------------------------------------------------

.param tramp=2u tinit=4u tstart=5u tpulse=15.0u tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* Rows 0 and 2 swing full scale and rows 1 and 3 stay dark. After dark row
* 3 an rst_n pulse restarts the frame, which reads row 0 again at full
* scale. Each light stops once its row is read.
Iphoto0 sense0 gnd pwl(0 52n 7.6u 52n 7.61u 0 15u 0 15.01u 35n 16.5u 35n 16.51u 0)
Iphoto2 sense2 gnd pwl(0 15n 12.6u 15n 12.61u 0)

.control
tran 2n 21.2u
write stress.raw
rusage time
.endc
.end
