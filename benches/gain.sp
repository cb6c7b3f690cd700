Tsuru column gain: three rows at spread exposures
* ------------------------------------------------------------------------------
* gain.sp: column gain and offset from three rows
* ------------------------------------------------------------------------------

.param tramp=2u tinit=4u tstart=5u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* photocurrents for 0.15, 0.6 and 1.05 V by each signal sample
Iphoto0 sense0 gnd 1.8519n
Iphoto1 sense1 gnd 3.3149n
Iphoto2 sense2 gnd 3.7367n

.control
save v(shs) v(shr) v(outr) v(outs) v(sense0) v(sense1) v(sense2)
tran 2n 12.55u
wrdata gain.txt v(shs) v(shr) v(outr) v(outs) v(sense0) v(sense1) v(sense2)
rusage time
.endc
.end
