Tsuru column gain: three rows at spread levels
* ------------------------------------------------------------------------------
* gain.sp: column gain and offset from three rows
* ------------------------------------------------------------------------------

.param settled=1 tramp=0.1u tinit=0.15u tstart=0.2u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* With the kit's mismatch models the settled operating point failed at
* rshunt 1e12, and its transient fallback cost 40 s a sample. At 1e11 it
* converges in about a second. The 14 pA this leaks from a sense node at
* 1.4 V moves it 0.16 mV/us, which the swing, taken from the sense node at
* both samples, carries too.
.options rshunt=1e11

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
* Row 0 is read dark first, as the row before in a frame, so that both
* sampling capacitors hold a reset-level sample. At the operating point
* they hold nothing, and a first reset sample from 0 V read 6.6 mV low.
* Row 1 is lit to 0.75 V and row 2 to 0.15 V, each well before its row,
* and row 3 stays dark after the bright row. Each light is 70 nA until its
* sense node is within 50 mV of its level and then fades out, so the level
* holds at any corner and no sense node nears the zero bias where the kit's
* diode stalls the transient. The light is cut just after the signal
* sample, before RST rises.

Bphoto1 sense1 gnd i=(time < 3.75u ? 70n : 0) * min(1, max(v(sense1) - 0.75, 0) / 0.05)
Bphoto2 sense2 gnd i=(time < 6.25u ? 70n : 0) * min(1, max(v(sense2) - 0.15, 0) / 0.05)

.control
* diode transit-time charge off, as in the column bench
altermod darea tt=0
altermod dperim tt=0
save v(shs) v(shr) v(outr) v(outs) v(xcolumn.ctail) v(sense1) v(sense2) v(sense3)
* The run starts from the column's operating point, not a power-up. The
* 10 ns step ceiling is this bench's own, taken after a comparison with 2 ns
* over 20 mismatch samples at each corner. reltol stays 1e-4, because at
* 1e-3 and at 5e-4 one to two of 20 samples stopped on a time step too
* small when a reset line rose.
tran 10n 10.25u
wrdata gain.txt v(shs) v(shr) v(outr) v(outs) v(xcolumn.ctail) v(sense1) v(sense2) v(sense3)
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
