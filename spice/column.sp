* ------------------------------------------------------------------------------
* column.sp: whole column, sixteen pixels to the CDS outputs
* ------------------------------------------------------------------------------

.subckt column sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vrst ibias vab shs shr outs outr vddl avdd gnd

* ------------------------------------------------------------------------------
* Drawn core: sixteen pixels, column foot and bias
* ------------------------------------------------------------------------------
* The feedback is taken at the column line, where the samples are.

Xcore    sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15
+        rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+        sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+        vrst ctail cdrain col col ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd core

* ------------------------------------------------------------------------------
* Sample-and-hold
* ------------------------------------------------------------------------------

Xsignal  col shs outs shs_clk vboot vbp vbn vddl avdd gnd   sh_channel
Xreset   col shr outr shr_clk vboot vbp vbn vddl avdd gnd   sh_channel

* ------------------------------------------------------------------------------
* Anti-eclipse clamp
* ------------------------------------------------------------------------------

Xeclipse col shr_clk vrst vbp vbn avdd gnd          eclipse_clamp


* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* The column line is the sensor's full-height line. The pixel buses need no
* estimate, because the drawn core carries every pixel's 10 um of each bus
* and the benches simulate its extraction.

Cline    col    gnd 2p

.ends column
