* ------------------------------------------------------------------------------
* pixel.sp: active-column pixel, PMOS input half
* ------------------------------------------------------------------------------

.subckt pixel sense vrst rst sel ctail cdrain nwell gnd

* row select on the source side
* The select is a PMOS between ctail and the input source, driven low to
* select. An unselected input device then has no channel to ctail, so the
* kick at selection no longer depends on the previous row's level. Its drop
* changes over the range and its mismatch against the foot's copy becomes a
* gain error, so it is twice the input's width.
XMsel shared sel   ctail  nwell sg13_hv_pmos w=6u   l=0.5u ng=1 as=2.4p  ad=1.5p  ps=12.8u pd=6.5u ; drops 9 to 30 mV at 6 uA, ss_cold

* input half
* Kept to 1.5 um2 of gate, because its Cgb and Cgs couple well ripple onto
* the floating sense node. The n-well sits on the filtered nwell net.
XMin  cdrain sense shared nwell sg13_hv_pmos w=3u   l=0.5u ng=1 as=0.75p ad=1.2p  ps=3.5u  pd=6.8u ; gm/ID near 7.5 at 6 uA

* reset to VRST, gate driven to avdd
* Between resets the gate rests at vab, the edge of conduction, so an
* overexposed node is held near 0 V by this device's current from VRST.
XMrst sense  rst   vrst   gnd   sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.12p ad=0.12p ps=1.4u  pd=1.4u ; least channel charge at the length rated for avdd on the gate

* sense capacitor
* The reset gate is driven from the analog supply, so at each RST fall its
* channel charge carries the supply ripple onto the floating node, and the
* sense capacitor divides that charge down. The upper band beside the
* photodiode holds 8.54 x 3.8 um, short of the 60 fF (a 6.32 um square)
* aimed at.
XCsense sense  gnd   cap_cmim w=8.54u l=3.8u ; 49 fF of plate, 53 fF with its edge

* photodiode
* N+ to substrate, uncovered but for its contact: 28.4 um2 of the 100 um2
* pitch, a fill factor of 28 %.
XDpd    gnd    sense dantenna w=6.28u l=4.52u

.ends pixel
