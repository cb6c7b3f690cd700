* ------------------------------------------------------------------------------
* core.sp: drawn core, two pixels beside the foot and the bias
* ------------------------------------------------------------------------------

.subckt core sense0 sense1 rst0 rst1 sel0 sel1 vrst ctail cdrain col fb
+ ibias vbp vbpc vbn vbnc vboot vwell avdd gnd

Xpixel0 sense0 vrst rst0 sel0 ctail cdrain vwell gnd pixel
Xpixel1 sense1 vrst rst1 sel1 ctail cdrain vwell gnd pixel
Xfoot   ctail cdrain col fb vwell vbp vbpc vbn vbnc avdd gnd col_amp
Xbias   ibias vbp vbpc vbn vbnc vboot vwell avdd gnd bias

.ends core
