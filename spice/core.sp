* ------------------------------------------------------------------------------
* core.sp: drawn core, pixel column beside the foot and the bias
* ------------------------------------------------------------------------------

.subckt core sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vrst ctail cdrain col fb ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd

Xpixel0  sense0  vrst rst0  sel0  ctail cdrain vwell gnd pixel
Xpixel1  sense1  vrst rst1  sel1  ctail cdrain vwell gnd pixel
Xpixel2  sense2  vrst rst2  sel2  ctail cdrain vwell gnd pixel
Xpixel3  sense3  vrst rst3  sel3  ctail cdrain vwell gnd pixel
Xpixel4  sense4  vrst rst4  sel4  ctail cdrain vwell gnd pixel
Xpixel5  sense5  vrst rst5  sel5  ctail cdrain vwell gnd pixel
Xpixel6  sense6  vrst rst6  sel6  ctail cdrain vwell gnd pixel
Xpixel7  sense7  vrst rst7  sel7  ctail cdrain vwell gnd pixel
Xpixel8  sense8  vrst rst8  sel8  ctail cdrain vwell gnd pixel
Xpixel9  sense9  vrst rst9  sel9  ctail cdrain vwell gnd pixel
Xpixel10 sense10 vrst rst10 sel10 ctail cdrain vwell gnd pixel
Xpixel11 sense11 vrst rst11 sel11 ctail cdrain vwell gnd pixel
Xpixel12 sense12 vrst rst12 sel12 ctail cdrain vwell gnd pixel
Xpixel13 sense13 vrst rst13 sel13 ctail cdrain vwell gnd pixel
Xpixel14 sense14 vrst rst14 sel14 ctail cdrain vwell gnd pixel
Xpixel15 sense15 vrst rst15 sel15 ctail cdrain vwell gnd pixel

* feedback half, a copy of the pixel below pixel 0, always selected
Xfeedback   fb         vrst gnd  gnd  ctail mirror vwell gnd pixel

* dummies at both ends of the column, reset on and select off
Xdummy_top  sense_top  vrst avdd avdd ctail cdrain vwell gnd pixel
Xdummy_foot sense_foot vrst avdd avdd ctail mirror vwell gnd pixel

Xfoot    ctail cdrain mirror col vbp vbpc vbn vbnc avdd gnd col_amp
Xbias    ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd bias

.ends core
