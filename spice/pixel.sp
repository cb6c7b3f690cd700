* ------------------------------------------------------------------------------
* pixel.sp: active-column pixel, PMOS input half
* ------------------------------------------------------------------------------

.subckt pixel sense vrst rst sel ctail cdrain nwell gnd

* input half
* Kept to 1.5 um2 of gate, because its Cgb and Cgs couple well ripple onto
* the floating 30 fF sense node. The n-well sits on the filtered nwell net.
XMin  drain sense ctail  nwell sg13_hv_pmos w=3u   l=0.5u ng=1 as=1.2p  ad=1.2p  ps=6.8u pd=6.8u ; gm/ID near 7.5 at 6 uA

* reset to VRST, gate driven to avdd
XMrst sense rst   vrst   gnd   sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.24p ad=0.24p ps=2u   pd=2u ; minimum rated for avdd on the gate

* row select on the drain side
XMsel drain sel   cdrain gnd   sg13_hv_nmos w=1u   l=0.6u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u ; drops under 20 mV at 6 uA

.ends pixel
