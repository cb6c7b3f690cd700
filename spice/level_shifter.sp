* ------------------------------------------------------------------------------
* level_shifter.sp: 1.2 V logic to avdd, complementary outputs
* ------------------------------------------------------------------------------

.subckt level_shifter in out outb vddl avdd gnd

* input inverter on vddl
XMip   inb    in    vddl   vddl sg13_lv_pmos w=1u   l=0.13u as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ fast complement for the latch
XMin   inb    in    gnd    gnd  sg13_lv_nmos w=0.5u l=0.13u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ fast complement for the latch

* cross-coupled latch
* Each pull-up is a long always-on PMOS that limits the current, above a
* short PMOS that switches. The long device sits at avdd so that its channel
* never forms or collapses, because that charge would drive the low latch
* node below ground.
XMna   nodea  in    gnd    gnd  sg13_hv_nmos w=2u   l=0.6u  as=0.8p  ad=0.8p  ps=4.8u pd=4.8u $ beats the pull-up about five to one with 1.08 V gate drive
XMnb   nodeb  inb   gnd    gnd  sg13_hv_nmos w=2u   l=0.6u  as=0.8p  ad=0.8p  ps=4.8u pd=4.8u $ as XMna
XMla   limita gnd   avdd   avdd sg13_hv_pmos w=0.3u l=3u    as=0.12p ad=0.12p ps=1.4u pd=1.4u $ long, limits the pull-up to about 10 uA
XMlb   limitb gnd   avdd   avdd sg13_hv_pmos w=0.3u l=3u    as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as XMla
XMpa   nodea  nodeb limita avdd sg13_hv_pmos w=0.3u l=0.5u  as=0.12p ad=0.12p ps=1.4u pd=1.4u $ minimum area, little channel charge
XMpb   nodeb  nodea limitb avdd sg13_hv_pmos w=0.3u l=0.5u  as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as XMpa

* latch node loading
* The gate of each switching PMOS swings the full supply and kicks the other
* latch node while that node is only weakly held.
XCa    nodea  gnd   cap_cmim w=3.6u l=3.6u                                                      $ 20 fF keeps the kick under 0.1 V
XCb    nodeb  gnd   cap_cmim w=3.6u l=3.6u                                                      $ as XCa

* output buffers
* outb is taken from out, so out leads on both edges and outb follows one
* inverter later. The boot switch relies on that order.
XMbp1  bufb   nodeb avdd   avdd sg13_hv_pmos w=0.5u l=0.5u  as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ light load on the latch node
XMbn1  bufb   nodeb gnd    gnd  sg13_hv_nmos w=0.3u l=0.6u  as=0.12p ad=0.12p ps=1.4u pd=1.4u $ light load on the latch node
XMbp2  out    bufb  avdd   avdd sg13_hv_pmos w=1u   l=0.5u  as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ drives the switch and the outb inverter
XMbn2  out    bufb  gnd    gnd  sg13_hv_nmos w=0.5u l=0.6u  as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ drives the switch and the outb inverter
XMbp3  outb   out   avdd   avdd sg13_hv_pmos w=1u   l=0.5u  as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ drives the switch
XMbn3  outb   out   gnd    gnd  sg13_hv_nmos w=0.5u l=0.6u  as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ drives the switch

.ends level_shifter
