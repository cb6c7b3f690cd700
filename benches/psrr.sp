Tsuru supply rejection: 100 kHz ripple against the row
* ------------------------------------------------------------------------------
* psrr.sp: rejection of AVDD ripple at the CDS output
* ------------------------------------------------------------------------------

.param settled=0 tramp=2u tinit=7u tstart=13u tpulse=1 tpulse_len=1u ripple=0 tripple=6u ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* Five rows start a quarter of the ripple period apart, and every pixel was
* last reset when the reset lines fell at tinit, so each run holds one
* ripple phase of that reset against four phases of the sampling. Row 0
* follows the sequencer's reset state, not a row, and is not judged.
* tsuru.psrr reruns this deck with tinit moved by a quarter period and with
* the ripple on AVDD alone or on AVDD and the row supply. The ripple starts
* once the well filter's power-up bypass is off. Each light takes its row
* 0.6 V down on the 88 fF sense node and is cut once the row is read,
* because the kit's diode stalls the transient near zero bias.
Iphoto0 sense0 gnd pwl(0 {88f * 0.6 / (14.025u - tinit)} 15.2u {88f * 0.6 / (14.025u - tinit)} 15.201u 0)
Iphoto1 sense1 gnd pwl(0 {88f * 0.6 / (16.525u - tinit)} 17.7u {88f * 0.6 / (16.525u - tinit)} 17.701u 0)
Iphoto2 sense2 gnd pwl(0 {88f * 0.6 / (19.025u - tinit)} 20.2u {88f * 0.6 / (19.025u - tinit)} 20.201u 0)
Iphoto3 sense3 gnd pwl(0 {88f * 0.6 / (21.525u - tinit)} 22.7u {88f * 0.6 / (21.525u - tinit)} 22.701u 0)
Iphoto4 sense4 gnd pwl(0 {88f * 0.6 / (24.025u - tinit)} 25.2u {88f * 0.6 / (24.025u - tinit)} 25.201u 0)

.control
save v(shs) v(shr) v(outr) v(outs)
tran 2n 25.8u
wrdata psrr.txt v(shs) v(shr) v(outr) v(outs)
rusage time
.endc
.end
