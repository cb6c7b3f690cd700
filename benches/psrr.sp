Tsuru supply rejection: 100 kHz ripple against dark, mid and full-scale rows
* ------------------------------------------------------------------------------
* psrr.sp: supply ripple at the CDS output, three levels
* ------------------------------------------------------------------------------

.param settled=1 tramp=0.1u tinit=0.2u tstart=1.2u tpulse=1 tpulse_len=1u ripple=0 tripple=0 ripple_phase=0 row_ripple=0
.include benches/rig/column_rig.sp

* With 1 TOhm on every node the settled point of one of the two runs at
* ff_cold failed gmin and source stepping, and its transient fallback left
* both sampling capacitors 0.26 V up where the other run had them empty.
* 100 GOhm, as in the gain bench, gives both points at every corner, and
* the command fails a run whose point falls back.
.options rshunt=1e11
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic"]

* first row's start, the first clock edge after tstart
.param first={tstart + 25n}

* ------------------------------------------------------------------------------
* Last reset of each pixel
* ------------------------------------------------------------------------------
* Rows 1 to 15 are read as five groups of a dark, a mid-scale and a
* full-scale row, and row 0, lit to full scale, only leads them. Each pixel
* is released 2.2 us into an earlier row, after both samples of that row are
* held. The pixels of group 0 to 4 are released 1, 2, 2, 3 and 4 rows before
* their reads, so every level meets the ripple at four sampling phases and
* four phases of its last reset, with all four offsets between the two. An
* unselected pixel's release holds more of the ripple than the reset of its
* own read, so the bench errs on the severe side.

Vkeep0  keep0  gnd pwl(0 1 {first - 0.3u}   1 {first - 0.3u + rst_fall}   0)
Vkeep1  keep1  gnd pwl(0 1 {first + 2.2u}   1 {first + 2.2u + rst_fall}   0)
Vkeep2  keep2  gnd pwl(0 1 {first + 4.7u}   1 {first + 4.7u + rst_fall}   0)
Vkeep3  keep3  gnd pwl(0 1 {first + 7.2u}   1 {first + 7.2u + rst_fall}   0)
Vkeep4  keep4  gnd pwl(0 1 {first + 7.2u}   1 {first + 7.2u + rst_fall}   0)
Vkeep5  keep5  gnd pwl(0 1 {first + 9.7u}   1 {first + 9.7u + rst_fall}   0)
Vkeep6  keep6  gnd pwl(0 1 {first + 12.2u}  1 {first + 12.2u + rst_fall}  0)
Vkeep7  keep7  gnd pwl(0 1 {first + 14.7u}  1 {first + 14.7u + rst_fall}  0)
Vkeep8  keep8  gnd pwl(0 1 {first + 17.2u}  1 {first + 17.2u + rst_fall}  0)
Vkeep9  keep9  gnd pwl(0 1 {first + 19.7u}  1 {first + 19.7u + rst_fall}  0)
Vkeep10 keep10 gnd pwl(0 1 {first + 19.7u}  1 {first + 19.7u + rst_fall}  0)
Vkeep11 keep11 gnd pwl(0 1 {first + 22.2u}  1 {first + 22.2u + rst_fall}  0)
Vkeep12 keep12 gnd pwl(0 1 {first + 24.7u}  1 {first + 24.7u + rst_fall}  0)
Vkeep13 keep13 gnd pwl(0 1 {first + 24.7u}  1 {first + 24.7u + rst_fall}  0)
Vkeep14 keep14 gnd pwl(0 1 {first + 27.2u}  1 {first + 27.2u + rst_fall}  0)
Vkeep15 keep15 gnd pwl(0 1 {first + 29.7u}  1 {first + 29.7u + rst_fall}  0)

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
* Each lit pixel takes a 0.25 us flash that ends just before its row starts
* and takes the node 0.6 or 1.2 V down on the 74 fF of the extracted
* pixel at mid-range. Every node thus holds its
* reset level through the exposure, so the ripple held since the reset is
* the same at every level, and the level's own coupling falls into its
* sampling term. The current never depends on the node, because any
* conductance on the floating node would erase the ripple it holds. Dark
* rows have no light.

.param mid={74.3f * 0.6 / 0.25u} full={74.3f * 1.2 / 0.25u}

Iphoto0  sense0  gnd pwl(0 0 {first - 0.27u}   0 {first - 0.27u + 1n}   {full} {first - 0.02u}   {full} {first - 0.02u + 1n}   0)
Iphoto2  sense2  gnd pwl(0 0 {first + 4.73u}   0 {first + 4.73u + 1n}   {mid}  {first + 4.98u}   {mid}  {first + 4.98u + 1n}   0)
Iphoto3  sense3  gnd pwl(0 0 {first + 7.23u}   0 {first + 7.23u + 1n}   {full} {first + 7.48u}   {full} {first + 7.48u + 1n}   0)
Iphoto5  sense5  gnd pwl(0 0 {first + 12.23u}  0 {first + 12.23u + 1n}  {mid}  {first + 12.48u}  {mid}  {first + 12.48u + 1n}  0)
Iphoto6  sense6  gnd pwl(0 0 {first + 14.73u}  0 {first + 14.73u + 1n}  {full} {first + 14.98u}  {full} {first + 14.98u + 1n}  0)
Iphoto8  sense8  gnd pwl(0 0 {first + 19.73u}  0 {first + 19.73u + 1n}  {mid}  {first + 19.98u}  {mid}  {first + 19.98u + 1n}  0)
Iphoto9  sense9  gnd pwl(0 0 {first + 22.23u}  0 {first + 22.23u + 1n}  {full} {first + 22.48u}  {full} {first + 22.48u + 1n}  0)
Iphoto11 sense11 gnd pwl(0 0 {first + 27.23u}  0 {first + 27.23u + 1n}  {mid}  {first + 27.48u}  {mid}  {first + 27.48u + 1n}  0)
Iphoto12 sense12 gnd pwl(0 0 {first + 29.73u}  0 {first + 29.73u + 1n}  {full} {first + 29.98u}  {full} {first + 29.98u + 1n}  0)
Iphoto14 sense14 gnd pwl(0 0 {first + 34.73u}  0 {first + 34.73u + 1n}  {mid}  {first + 34.98u}  {mid}  {first + 34.98u + 1n}  0)
Iphoto15 sense15 gnd pwl(0 0 {first + 37.23u}  0 {first + 37.23u + 1n}  {full} {first + 37.48u}  {full} {first + 37.48u + 1n}  0)

.control
* diode transit-time charge off, as in the column bench
altermod darea tt=0
altermod dperim tt=0
save v(shs) v(shr) v(outr) v(outs)
+ v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7)
+ v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15)
+ v(rst0) v(rst1) v(rst2) v(rst3) v(rst4) v(rst5) v(rst6) v(rst7)
+ v(rst8) v(rst9) v(rst10) v(rst11) v(rst12) v(rst13) v(rst14) v(rst15)
* The 10 ns step ceiling is this bench's own, taken after a comparison with
* 2 ns at every corner (doc/rejection_tolerance.log).
tran 10n 41.25u
set wr_singlescale
wrdata psrr.txt v(shs) v(shr) v(outr) v(outs)
+ v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7)
+ v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14) v(sense15)
+ v(rst0) v(rst1) v(rst2) v(rst3) v(rst4) v(rst5) v(rst6) v(rst7)
+ v(rst8) v(rst9) v(rst10) v(rst11) v(rst12) v(rst13) v(rst14) v(rst15)
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
