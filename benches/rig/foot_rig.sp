* ------------------------------------------------------------------------------
* foot_rig.sp: bias, column foot and pixels at a DC operating point
* ------------------------------------------------------------------------------
* The including deck supplies avdd, vrst and sense0, sets the parameter
* swgate and joins col (the follower output) to fb (the feedback gate).

Ibias   avdd   ibias 5u
Xbias   ibias vbp vbpc vbn vbnc vboot vwell avdd 0 bias

* ------------------------------------------------------------------------------
* Selected pixel 0 and 15 idle pixels
* ------------------------------------------------------------------------------

* The row driver holds a selected line at 0 V and the others at avdd.
Rsel    0      sel   2k
Csel    sel    0     0.5p

Xpixel0  sense0 vrst 0 sel  ctail cdrain vwell 0 pixel
Xpixel1  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel2  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel3  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel4  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel5  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel6  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel7  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel8  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel9  vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel10 vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel11 vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel12 vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel13 vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel14 vrst  vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel15 vrst  vrst 0 avdd ctail cdrain vwell 0 pixel

* ------------------------------------------------------------------------------
* Column foot, line and sampling capacitor
* ------------------------------------------------------------------------------

Xfoot   ctail cdrain col fb vwell vbp vbpc vbn vbnc avdd 0 col_amp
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
