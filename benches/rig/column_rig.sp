* ------------------------------------------------------------------------------
* column_rig.sp: supplies, sequencer and row drivers
* ------------------------------------------------------------------------------
* The including deck sets settled, tramp, tinit, tstart, tpulse, tpulse_len,
* ripple, tripple (its start), ripple_phase, row_ripple, the photocurrents
* (from senseK to gnd) and the d_cosim model named sequencer. It may also
* drive keepK to hold reset line K high past tinit.

* With settled=1 the supplies and IBIAS stand at their values from time zero,
* so the transient starts from the column's operating point in the
* sequencer's reset state (every reset line high, row 0 selected). Every row
* is also selected from 1 ns until tramp, so that each pixel's node between
* its input and select devices is left at the column's tail level, as after
* its read in the frame before. At the operating point that node has no path
* but leakage and would start anywhere, and with all rows selected there the
* point took ten times longer. With settled=0 the supplies ramp from
* zero over tramp.

.include spice/sh_channel.sp
.include spice/column.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vavdd   avdd_s  gnd    pwl(0 {settled*vdd} {tramp} {vdd})
Vripple avdd_r  avdd_s sin(0 {ripple} 100k {tripple} 0 {ripple_phase})
Ravdd   avdd_r  avdd   1
Vvddl   vddl_s  gnd    pwl(0 {settled*vddl} {tramp} {vddl})
Rvddl   vddl_s  vddl   1
Vdrive  vdrive  gnd    pwl(0 {settled*vddl} {tramp} {vddl})
Vrow    vrow_s  gnd    {vdd}
Vrowrip vrow    vrow_s sin(0 {row_ripple} 100k {tripple} 0 {ripple_phase})

* VRST and IBIAS are the sensor's clean references. VRST stands before AVDD
* ramps, so every sense node starts reverse-biased, because the kit's n+
* diode stalls the transient near zero bias.
Vref    vrst_s  gnd    1.40
Rref    vrst_s  vrst   200
Ibias   avdd    ibias  pwl(0 {settled*5u} {tramp} 5u)

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The clock runs at 20 MHz. rst_n holds the sequencer in reset until
* tstart and again from tpulse for tpulse_len, and init holds every reset
* line high until tinit.

Vclock  clock_a gnd pulse(0 {vddl} 25n 1n 1n 24n 50n)
Vrstn   rstn_a  gnd pwl(0 0 {tstart} 0 {tstart+1n} {vddl} {tpulse} {vddl} {tpulse+1n} 0
+                       {tpulse+tpulse_len} 0 {tpulse+tpulse_len+1n} {vddl})
Vinit   init_a  gnd pwl(0 {vddl} {tinit} {vddl} {tinit+1n} 0)
Ain     [clock_a rstn_a init_a] [clock rstn init] to_logic
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

Alogic  [clock rstn init] [dshs dshr dhold dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 drst15 drst14 drst13 drst12 drst11 drst10 drst9 drst8 drst7 drst6 drst5 drst4 drst3 drst2 drst1 drst0] sequencer

* phases through the kit's buffers on the logic supply
Aphase  [dshs dshr] [shs_d shr_d] to_phase
.model to_phase dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=0.2n t_fall=0.2n
Xbufs   shs shs_d vdrive gnd sg13g2_buf_2
Xbufr   shr shr_d vdrive gnd sg13g2_buf_2

* ------------------------------------------------------------------------------
* Row drivers
* ------------------------------------------------------------------------------
* A clean row supply at the corner's voltage, through 2 kOhm and 0.5 pF of
* row line. A reset line falls to vab, the column's anti-blooming level, not
* to 0 V, so a pixel lit far past full scale is held by its reset device
* above the level where its junctions would conduct. The reset lines are
* also held high by initl from time zero, because the cosimulated outputs
* are not yet known at the operating point and a floating sense node would
* start at zero bias.

* A reset line falls in 60 ns, the fastest fall that the sensor's row
* drivers may give. Over a slow fall the reset device's channel charge
* drains back to VRST, so less of it, and of the row supply's ripple on the
* gate's high level, is left on the floating sense node.
.param rst_fall=60n

Vinitl  initl   gnd    pwl(0 1 {tinit} 1 {tinit+rst_fall} 0)
Vinits  initsel gnd    pwl(0 1 {tstart} 1 {tstart+1n} 0)
Vinita  initall gnd    pwl(0 0 1n {settled} {tramp} {settled} {tramp+1n} 0)

.subckt row_line logic line supply low hold keep
Alevel  [logic] [level] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=2n t_fall={rst_fall}
Bdrive  drive 0 v=max(max(v(level), v(hold)), v(keep))*(v(supply) - v(low)) + v(low)
Rline   drive line 2k
Cline   line 0 0.5p
.ends row_line

* The select devices are PMOS, on with their line low. The sequencer's
* sel_line stays active high and this driver inverts it, so a selected line
* sits at 0 V and takes no ripple from the row supply. Row 0's line is also
* held selected by initsel until tstart, as the sequencer's reset state
* selects it, because the cosimulated outputs are not known at the operating
* point.
.subckt row_select logic line supply hold
Alevel  [logic] [level] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=2n t_fall=2n
Bdrive  drive 0 v=(1 - max(v(level), v(hold)))*v(supply)
Rline   drive line 2k
Cline   line 0 0.5p
.ends row_select

Xrowsel0  dsel0  sel0  vrow initsel row_select
Xrowrst0  drst0  rst0  vrow vab initl keep0  row_line
Xrowsel1  dsel1  sel1  vrow initall row_select
Xrowrst1  drst1  rst1  vrow vab initl keep1  row_line
Xrowsel2  dsel2  sel2  vrow initall row_select
Xrowrst2  drst2  rst2  vrow vab initl keep2  row_line
Xrowsel3  dsel3  sel3  vrow initall row_select
Xrowrst3  drst3  rst3  vrow vab initl keep3  row_line
Xrowsel4  dsel4  sel4  vrow initall row_select
Xrowrst4  drst4  rst4  vrow vab initl keep4  row_line
Xrowsel5  dsel5  sel5  vrow initall row_select
Xrowrst5  drst5  rst5  vrow vab initl keep5  row_line
Xrowsel6  dsel6  sel6  vrow initall row_select
Xrowrst6  drst6  rst6  vrow vab initl keep6  row_line
Xrowsel7  dsel7  sel7  vrow initall row_select
Xrowrst7  drst7  rst7  vrow vab initl keep7  row_line
Xrowsel8  dsel8  sel8  vrow initall row_select
Xrowrst8  drst8  rst8  vrow vab initl keep8  row_line
Xrowsel9  dsel9  sel9  vrow initall row_select
Xrowrst9  drst9  rst9  vrow vab initl keep9  row_line
Xrowsel10 dsel10 sel10 vrow initall row_select
Xrowrst10 drst10 rst10 vrow vab initl keep10 row_line
Xrowsel11 dsel11 sel11 vrow initall row_select
Xrowrst11 drst11 rst11 vrow vab initl keep11 row_line
Xrowsel12 dsel12 sel12 vrow initall row_select
Xrowrst12 drst12 rst12 vrow vab initl keep12 row_line
Xrowsel13 dsel13 sel13 vrow initall row_select
Xrowrst13 drst13 rst13 vrow vab initl keep13 row_line
Xrowsel14 dsel14 sel14 vrow initall row_select
Xrowrst14 drst14 rst14 vrow vab initl keep14 row_line
Xrowsel15 dsel15 sel15 vrow initall row_select
Xrowrst15 drst15 rst15 vrow vab initl keep15 row_line

* keepK rests at 0 V unless the including deck drives it, so a deck can give
* each pixel its own last reset before its read.
Rkeep0  keep0  gnd 1meg
Rkeep1  keep1  gnd 1meg
Rkeep2  keep2  gnd 1meg
Rkeep3  keep3  gnd 1meg
Rkeep4  keep4  gnd 1meg
Rkeep5  keep5  gnd 1meg
Rkeep6  keep6  gnd 1meg
Rkeep7  keep7  gnd 1meg
Rkeep8  keep8  gnd 1meg
Rkeep9  keep9  gnd 1meg
Rkeep10 keep10 gnd 1meg
Rkeep11 keep11 gnd 1meg
Rkeep12 keep12 gnd 1meg
Rkeep13 keep13 gnd 1meg
Rkeep14 keep14 gnd 1meg
Rkeep15 keep15 gnd 1meg

* ------------------------------------------------------------------------------
* Column and next-stage loads
* ------------------------------------------------------------------------------

Xcolumn sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vrst ibias vab shs shr outs outr vddl avdd gnd column

Xloads  outs gnd cap_cmim w=18.26u l=18.26u
Xloadr  outr gnd cap_cmim w=18.26u l=18.26u


.options method=gear reltol=1e-4

* KLU took 9 % off a gain run at tt with every sampled level unchanged to
* 1 uV. It breaks .noise, which has a deck of its own.
.options klu

* An open sampling capacitor leaves its buffer's gate with no DC path, and
* the operating point of a settled start failed on it and fell back to a
* transient one of about 40 s. 1 TOhm from every node, the size of gmin
* beside every junction, gives the point in about a second.
.options rshunt=1e12
