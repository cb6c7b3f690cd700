Tsuru model fit: column foot, one sample-and-hold channel and the clamps
* ------------------------------------------------------------------------------
* blocks.sp: block run behind the real-number model
* ------------------------------------------------------------------------------

.param tramp=2u
.include spice/sh_channel.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vavdd   avdd    0      pwl(0 0 {tramp} {vdd})
Vvddl   vddl_s  0      pwl(0 0 {tramp} {vddl})
Rvddl   vddl_s  vddl   1
Vref    vrst_s  0      1.40
Rref    vrst_s  vrst   200
Ibias   avdd    ibias  pwl(0 0 {tramp} 5u)

* ------------------------------------------------------------------------------
* Sense levels
* ------------------------------------------------------------------------------
* Pixel 0 is read eighteen times from 3.5 us on, 2.5 us a row. After a
* warm-up read the sense level falls from 1.35 to 0.15 V in 0.2 V steps.
* Then every other read returns to 1.35 V, so the held output steps up by
* 1.2, 0.6, 1.05, 0.9 and 1.25 V. A large upward step leaves the buffer
* still settling when the switch opens, which moves the held sample by a
* few tenths of a millivolt at ss_hot. The last read is at -0.30 V, below
* the level where the column clips, and it is held there while the
* anti-eclipse clamp is enabled from 47.1 to 47.7 us, so the column stands
* on the clamp's floor and then leaves it. Each read follows the sequencer's
* row: the signal level from the row start, the phase open at 1.0 us and
* the reset level from 1.1 us, so the held sample sees the column step as
* it does in the column. The node is driven through 1 kOhm with 5 ns edges.

Vsense  sense_s 0      pwl(0 1.38
+ 3.5u    1.38   3.505u   1.35   4.6u    1.35   4.605u   1.38
+ 6u      1.38   6.005u   1.35   7.1u    1.35   7.105u   1.38
+ 8.5u    1.38   8.505u   1.15   9.6u    1.15   9.605u   1.38
+ 11u     1.38   11.005u  0.95   12.1u   0.95   12.105u  1.38
+ 13.5u   1.38   13.505u  0.75   14.6u   0.75   14.605u  1.38
+ 16u     1.38   16.005u  0.55   17.1u   0.55   17.105u  1.38
+ 18.5u   1.38   18.505u  0.35   19.6u   0.35   19.605u  1.38
+ 21u     1.38   21.005u  0.15   22.1u   0.15   22.105u  1.38
+ 23.5u   1.38   23.505u  1.35   24.6u   1.35   24.605u  1.38
+ 26u     1.38   26.005u  0.75   27.1u   0.75   27.105u  1.38
+ 28.5u   1.38   28.505u  1.35   29.6u   1.35   29.605u  1.38
+ 31u     1.38   31.005u  0.30   32.1u   0.30   32.105u  1.38
+ 33.5u   1.38   33.505u  1.35   34.6u   1.35   34.605u  1.38
+ 36u     1.38   36.005u  0.45   37.1u   0.45   37.105u  1.38
+ 38.5u   1.38   38.505u  1.35   39.6u   1.35   39.605u  1.38
+ 41u     1.38   41.005u  0.10   42.1u   0.10   42.105u  1.38
+ 43.5u   1.38   43.505u  1.35   44.6u   1.35   44.605u  1.38
+ 46u     1.38   46.005u  -0.30  47.95u  -0.30  47.955u  1.38)
Rsense  sense_s sense0 1k

* ------------------------------------------------------------------------------
* Row lines
* ------------------------------------------------------------------------------
* A clean row supply at the corner's voltage from time zero, as in the
* column rig, through 2 kOhm and 0.5 pF of row line. Select lines are low
* when selected, and a reset line falls to vab in 60 ns, as in the rig. Pixel 0 is selected through
* the eighteen reads and pixel 1 from 48.5 us, when its reset, held since
* time zero, is released at 49.1 us.

Vrow    vrow    0      {vdd}
Vsel0   sel0_s  0      pwl(0 0 48.5u 0 48.502u {vdd})
Rsel0   sel0_s  sel0   2k
Csel0   sel0    0      0.5p
Vsel1   sel1_s  0      pwl(0 {vdd} 48.5u {vdd} 48.502u 0)
Rsel1   sel1_s  sel1   2k
Csel1   sel1    0      0.5p
Vrst1   rst1_l  0      pwl(0 1 49.1u 1 49.16u 0)
Brst1   rst1_s  0      v=v(rst1_l) * (v(vrow) - v(vab)) + v(vab)
Rrst1   rst1_s  rst1   2k
Crst1   rst1    0      0.5p

* Pixels 2 to 4 are lit at twenty, five and two times the full-scale
* photocurrent (1.2 V on 74 fF over 39.55 us) and released at 3 us. Each
* node has reached the level where its reset device carries the light by
* 33 us, and the fit reads it from 35.5 to 45.5 us. The meters give the fit
* each photocurrent.
Vlit    lit_l   0      pwl(0 1 3u 1 3.06u 0)
Blit    lit_s   0      v=v(lit_l) * (v(vrow) - v(vab)) + v(vab)
Rlit    lit_s   lit    2k
Clit    lit     0      0.5p
Iphoto2 sense2  meter2 45.08n
Iphoto3 sense3  meter3 11.27n
Iphoto4 sense4  meter4 4.51n
Vmeter2 meter2  0      0
Vmeter3 meter3  0      0
Vmeter4 meter4  0      0


* ------------------------------------------------------------------------------
* Drawn core: bias, column foot and pixels
* ------------------------------------------------------------------------------

Xcore    sense0 sense1 sense2 sense3 sense4 vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst
+        vab rst1 lit lit lit vab vab vab vab vab vab vab vab vab vab vab
+        sel0 sel1 vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow
+        vrst ctail cdrain col col ibias vbp vbpc vbn vbnc vboot vab vwell avdd 0 core
Cline    col   0  2p


* ------------------------------------------------------------------------------
* Sample-and-hold channel
* ------------------------------------------------------------------------------
* The phase comes from the kit's buffer on the logic supply, high through
* the first 1.0 us of each read.

Vphase  phase_s 0      pwl(0 0
+ 3.5u     0      3.5002u   {vddl}  4.5u     {vddl}  4.5002u   0
+ 6u       0      6.0002u   {vddl}  7u       {vddl}  7.0002u   0
+ 8.5u     0      8.5002u   {vddl}  9.5u     {vddl}  9.5002u   0
+ 11u      0      11.0002u  {vddl}  12u      {vddl}  12.0002u  0
+ 13.5u    0      13.5002u  {vddl}  14.5u    {vddl}  14.5002u  0
+ 16u      0      16.0002u  {vddl}  17u      {vddl}  17.0002u  0
+ 18.5u    0      18.5002u  {vddl}  19.5u    {vddl}  19.5002u  0
+ 21u      0      21.0002u  {vddl}  22u      {vddl}  22.0002u  0
+ 23.5u    0      23.5002u  {vddl}  24.5u    {vddl}  24.5002u  0
+ 26u      0      26.0002u  {vddl}  27u      {vddl}  27.0002u  0
+ 28.5u    0      28.5002u  {vddl}  29.5u    {vddl}  29.5002u  0
+ 31u      0      31.0002u  {vddl}  32u      {vddl}  32.0002u  0
+ 33.5u    0      33.5002u  {vddl}  34.5u    {vddl}  34.5002u  0
+ 36u      0      36.0002u  {vddl}  37u      {vddl}  37.0002u  0
+ 38.5u    0      38.5002u  {vddl}  39.5u    {vddl}  39.5002u  0
+ 41u      0      41.0002u  {vddl}  42u      {vddl}  42.0002u  0
+ 43.5u    0      43.5002u  {vddl}  44.5u    {vddl}  44.5002u  0
+ 46u      0      46.0002u  {vddl}  47u      {vddl}  47.0002u  0)
Xbuf    phase   phase_s vddl 0 sg13g2_buf_2

Xsignal col phase out clk vboot vbp vbn vddl avdd 0 sh_channel
Xload   out 0 cap_cmim w=18.26u l=18.26u

* ------------------------------------------------------------------------------
* Anti-eclipse clamp
* ------------------------------------------------------------------------------
* Enabled for one pulse in the last read. The column drives it from the
* reset channel's level shifter, and here a source with that shifter's
* 1 ns edges stands in for it, because a second shifter added about a
* tenth to the run's CPU time.

Veclipse eclipse 0     pwl(0 0 47.1u 0 47.101u {vdd} 47.7u {vdd} 47.701u 0)
Xclamp  col eclipse vrst vbp vbn avdd 0 eclipse_clamp

.options method=gear reltol=1e-4
.options klu

* At ss_cold the point at time zero, with the lit pixels' photocurrents
* against their reset devices, ended in NaN and the run stopped on its first
* step. 1 TOhm from every node, as in the column rig, gives the point.
.options rshunt=1e12

.control
* The kit's n+ diode stalls the transient where a lit node crosses zero
* bias and its transit-time charge jumps, so that charge is set to zero,
* as in the column bench.
altermod darea tt=0
altermod dperim tt=0
save v(phase) v(sense0) v(col) v(xsignal.cs) v(out) v(clk) v(sense1) v(vrst) v(rst1) v(eclipse) v(sense2) v(sense3) v(sense4) i(vmeter2) i(vmeter3) i(vmeter4)
tran 1n 49.6u
wrdata blocks.txt v(phase) v(sense0) v(col) v(xsignal.cs) v(out) v(clk) v(sense1) v(vrst) v(rst1) v(eclipse) v(sense2) v(sense3) v(sense4) i(vmeter2) i(vmeter3) i(vmeter4)
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
