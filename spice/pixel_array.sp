* ------------------------------------------------------------------------------
* pixel_array.sp: sixteen rows of three pixels
* ------------------------------------------------------------------------------

.subckt pixel_array sense_0_0 sense_0_1 sense_0_2 sense_1_0 sense_1_1 sense_1_2
+ sense_2_0 sense_2_1 sense_2_2 sense_3_0 sense_3_1 sense_3_2 sense_4_0
+ sense_4_1 sense_4_2 sense_5_0 sense_5_1 sense_5_2 sense_6_0 sense_6_1
+ sense_6_2 sense_7_0 sense_7_1 sense_7_2 sense_8_0 sense_8_1 sense_8_2
+ sense_9_0 sense_9_1 sense_9_2 sense_10_0 sense_10_1 sense_10_2 sense_11_0
+ sense_11_1 sense_11_2 sense_12_0 sense_12_1 sense_12_2 sense_13_0 sense_13_1
+ sense_13_2 sense_14_0 sense_14_1 sense_14_2 sense_15_0 sense_15_1 sense_15_2
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13
+ rst14 rst15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 ctail_0 ctail_1 ctail_2 cdrain_0 cdrain_1 cdrain_2
+ vrst nwell gnd

* rows share rst and sel, columns their own ctail and cdrain
Xpixel_0_0    sense_0_0   vrst rst0  sel0   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_0_1    sense_0_1   vrst rst0  sel0   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_0_2    sense_0_2   vrst rst0  sel0   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_1_0    sense_1_0   vrst rst1  sel1   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_1_1    sense_1_1   vrst rst1  sel1   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_1_2    sense_1_2   vrst rst1  sel1   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_2_0    sense_2_0   vrst rst2  sel2   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_2_1    sense_2_1   vrst rst2  sel2   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_2_2    sense_2_2   vrst rst2  sel2   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_3_0    sense_3_0   vrst rst3  sel3   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_3_1    sense_3_1   vrst rst3  sel3   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_3_2    sense_3_2   vrst rst3  sel3   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_4_0    sense_4_0   vrst rst4  sel4   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_4_1    sense_4_1   vrst rst4  sel4   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_4_2    sense_4_2   vrst rst4  sel4   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_5_0    sense_5_0   vrst rst5  sel5   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_5_1    sense_5_1   vrst rst5  sel5   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_5_2    sense_5_2   vrst rst5  sel5   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_6_0    sense_6_0   vrst rst6  sel6   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_6_1    sense_6_1   vrst rst6  sel6   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_6_2    sense_6_2   vrst rst6  sel6   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_7_0    sense_7_0   vrst rst7  sel7   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_7_1    sense_7_1   vrst rst7  sel7   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_7_2    sense_7_2   vrst rst7  sel7   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_8_0    sense_8_0   vrst rst8  sel8   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_8_1    sense_8_1   vrst rst8  sel8   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_8_2    sense_8_2   vrst rst8  sel8   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_9_0    sense_9_0   vrst rst9  sel9   ctail_0 cdrain_0 nwell gnd pixel
Xpixel_9_1    sense_9_1   vrst rst9  sel9   ctail_1 cdrain_1 nwell gnd pixel
Xpixel_9_2    sense_9_2   vrst rst9  sel9   ctail_2 cdrain_2 nwell gnd pixel
Xpixel_10_0   sense_10_0  vrst rst10 sel10  ctail_0 cdrain_0 nwell gnd pixel
Xpixel_10_1   sense_10_1  vrst rst10 sel10  ctail_1 cdrain_1 nwell gnd pixel
Xpixel_10_2   sense_10_2  vrst rst10 sel10  ctail_2 cdrain_2 nwell gnd pixel
Xpixel_11_0   sense_11_0  vrst rst11 sel11  ctail_0 cdrain_0 nwell gnd pixel
Xpixel_11_1   sense_11_1  vrst rst11 sel11  ctail_1 cdrain_1 nwell gnd pixel
Xpixel_11_2   sense_11_2  vrst rst11 sel11  ctail_2 cdrain_2 nwell gnd pixel
Xpixel_12_0   sense_12_0  vrst rst12 sel12  ctail_0 cdrain_0 nwell gnd pixel
Xpixel_12_1   sense_12_1  vrst rst12 sel12  ctail_1 cdrain_1 nwell gnd pixel
Xpixel_12_2   sense_12_2  vrst rst12 sel12  ctail_2 cdrain_2 nwell gnd pixel
Xpixel_13_0   sense_13_0  vrst rst13 sel13  ctail_0 cdrain_0 nwell gnd pixel
Xpixel_13_1   sense_13_1  vrst rst13 sel13  ctail_1 cdrain_1 nwell gnd pixel
Xpixel_13_2   sense_13_2  vrst rst13 sel13  ctail_2 cdrain_2 nwell gnd pixel
Xpixel_14_0   sense_14_0  vrst rst14 sel14  ctail_0 cdrain_0 nwell gnd pixel
Xpixel_14_1   sense_14_1  vrst rst14 sel14  ctail_1 cdrain_1 nwell gnd pixel
Xpixel_14_2   sense_14_2  vrst rst14 sel14  ctail_2 cdrain_2 nwell gnd pixel
Xpixel_15_0   sense_15_0  vrst rst15 sel15  ctail_0 cdrain_0 nwell gnd pixel
Xpixel_15_1   sense_15_1  vrst rst15 sel15  ctail_1 cdrain_1 nwell gnd pixel
Xpixel_15_2   sense_15_2  vrst rst15 sel15  ctail_2 cdrain_2 nwell gnd pixel

.ends pixel_array
