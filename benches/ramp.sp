Tsuru ramp: one pixel read at twelve exposures
* ------------------------------------------------------------------------------
* ramp.sp: nonlinearity of one pixel over its range
* ------------------------------------------------------------------------------

.param tramp=2u tinit=4u tstart=4.8u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp

* Row 0 alone, reset and read every 2.5 us
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic_ramp"]

* Each exposure starts at the previous RST fall and lasts 1.85 us to its
* signal sample, with the photocurrent stepped there. Currents are set on
* 25 fF and take the sense node from 1.30 V to about 0.15 V.
Iphoto0 sense0 gnd pwl(0 0 3.975u 0 3.976u 0.676n 6.475u 0.676n
+ 6.476u 2.211n 8.975u 2.211n 8.976u 3.747n 11.475u 3.747n
+ 11.476u 5.283n 13.975u 5.283n 13.976u 6.818n 16.475u 6.818n
+ 16.476u 8.354n 18.975u 8.354n 18.976u 9.889n 21.475u 9.889n
+ 21.476u 11.425n 23.975u 11.425n 23.976u 12.961n 26.475u 12.961n
+ 26.476u 14.496n 28.975u 14.496n 28.976u 16.032n 31.475u 16.032n
+ 31.476u 17.568n)

.control
save v(shs) v(shr) v(outr) v(outs) v(sense0)
tran 2n 34.93u
wrdata ramp.txt v(shs) v(shr) v(outr) v(outs) v(sense0)
rusage time
.endc
.end
