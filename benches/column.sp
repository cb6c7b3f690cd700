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
* Row k reaches its planned swing by its signal sample, taken on the 25 fF
* that the diode and gate give at mid-range. The light is cut at the end of
* the row, because a pixel driven far below ground forward-biases its diode
* and stalls the transient. Rows alternate
* dark and bright for the reset-level check.

Iphoto0  sense0  gnd pwl(0 2.2869n 17.525u 2.2869n 17.535u 0)
Iphoto1  sense1  gnd pwl(0 0.0861n 20.025u 0.0861n 20.035u 0)
Iphoto2  sense2  gnd pwl(0 1.4684n 22.525u 1.4684n 22.535u 0)
Iphoto3  sense3  gnd pwl(0 0.1921n 25.025u 0.1921n 25.035u 0)
Iphoto4  sense4  gnd pwl(0 0.9648n 27.525u 0.9648n 27.535u 0)
Iphoto5  sense5  gnd pwl(0 0.3058n 30.025u 0.3058n 30.035u 0)
Iphoto6  sense6  gnd pwl(0 0.6475n 32.525u 0.6475n 32.535u 0)
Iphoto7  sense7  gnd pwl(0 0.3810n 35.025u 0.3810n 35.035u 0)
Iphoto8  sense8  gnd pwl(0 0.4684n 37.525u 0.4684n 37.535u 0)
Iphoto9  sense9  gnd pwl(0 0.3983n 40.025u 0.3983n 40.035u 0)
Iphoto10 sense10 gnd pwl(0 0.6415n 42.525u 0.6415n 42.535u 0)
Iphoto11 sense11 gnd pwl(0 0.0633n 45.025u 0.0633n 45.035u 0)
Iphoto12 sense12 gnd pwl(0 0.6246n 47.525u 0.6246n 47.535u 0)
Iphoto13 sense13 gnd pwl(0 0.1123n 50.025u 0.1123n 50.035u 0)
Iphoto14 sense14 gnd pwl(0 0.4253n 52.525u 0.4253n 52.535u 0)
Iphoto15 sense15 gnd pwl(0 0.2019n 55.025u 0.2019n 55.035u 0)

.control
save v(shs) v(shr) v(outr) v(outs) v(xcolumn.col) v(vrst) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7) v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15) v(avdd_s) i(vavdd) v(vddl_s) i(vvddl)
tran 2n 55.6u
wrdata frame.txt v(shs) v(shr) v(outr) v(outs) v(xcolumn.col) v(vrst) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7) v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15)
wrdata power.txt v(avdd_s) i(vavdd) v(vddl_s) i(vvddl)
rusage time
.endc
.end
