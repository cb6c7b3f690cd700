* ------------------------------------------------------------------------------
* foot_rig.sp: drawn core at a DC operating point
* ------------------------------------------------------------------------------
* The including deck supplies avdd, vrst and sense0, sets the parameter
* swgate and joins col (the follower output) to fb (the feedback gate).

Ibias   avdd   ibias 5u

* ------------------------------------------------------------------------------
* Drawn core, pixel 0 selected and 15 idle pixels
* ------------------------------------------------------------------------------

* The row driver holds a selected line at 0 V and the others at avdd, and
* every reset line at its low level, vab.
Rsel    0      sel   2k
Csel    sel    0     0.5p

Xcore   sense0 vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst
+       vab vab vab vab vab vab vab vab vab vab vab vab vab vab vab vab
+       sel avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+       vrst ctail cdrain col fb ibias vbp vbpc vbn vbnc vboot vab vwell avdd 0 core

* ------------------------------------------------------------------------------
* Column line and sampling capacitor
* ------------------------------------------------------------------------------

Cline   col    0      2p

* The bootstrapped gate has no DC operating point, so the switch's main
* device gets its tracking drive (sense level plus about 1.8 V of VBOOT)
* from a source, or 0 V to hold.
XMsw    col    swgate samp 0 sg13_hv_nmos w=1u l=0.6u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Vswgate swgate 0      {swgate}
XCs     samp   0      cap_cmim w=25.82u l=25.82u

* With the switch open, samp had no DC path and every operating point fell
* back to ngspice's transient one. 1 GOhm stands for the held charge.
Rhold   samp   col    1G
