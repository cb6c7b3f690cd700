* ------------------------------------------------------------------------------
* level_shifter.sp: 1.2 V logic to avdd, complementary outputs
* ------------------------------------------------------------------------------

.subckt level_shifter in out outb rail vddl avdd gnd

* input inverter on vddl
XMip   inb    in    vddl   vddl sg13_lv_pmos w=1u   l=0.13u as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ fast complement for the latch
XMin   inb    in    gnd    gnd  sg13_lv_nmos w=0.5u l=0.13u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ fast complement for the latch

* channel rail
* Every stage from the latch on, and the boot switch's release inverter, runs
* from rail, about 30 mV under avdd. Edge coupling and the long pull-ups'
* charge lift a high node a few mV over its supply for longer than 1 ns, and
* at 3.6 V that alone would exceed the 3.6 V device limit.
XRs    avdd   rail  gnd    rppd     w=1u   l=40u                                                 $ about 10 kOhm
XRb    rail   gnd   gnd    rhigh    w=0.5u l=400u                                                $ about 1.2 MOhm, 3 uA bleed sets the drop
XCr    rail   gnd   cap_cmim w=25.82u l=25.82u                                                   $ 1 pF, edges droop the rail under 0.15 V

* cross-coupled latch
* Each pull-up is a long always-on PMOS that limits the current, above a
* short PMOS that switches. The long device sits at the rail so that its
* channel never forms or collapses, because that charge would drive the low
* latch node below ground.
XMna   nodea  in    gnd    gnd  sg13_hv_nmos w=2u   l=0.6u  as=0.8p  ad=0.8p  ps=4.8u pd=4.8u $ beats the pull-up about five to one with 1.08 V gate drive
XMnb   nodeb  inb   gnd    gnd  sg13_hv_nmos w=2u   l=0.6u  as=0.8p  ad=0.8p  ps=4.8u pd=4.8u $ as XMna
XMla   limita gnd   rail   rail sg13_hv_pmos w=0.3u l=3u    as=0.12p ad=0.12p ps=1.4u pd=1.4u $ long, limits the pull-up to about 10 uA
XMlb   limitb gnd   rail   rail sg13_hv_pmos w=0.3u l=3u    as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as XMla
XMpa   nodea  nodeb limita rail sg13_hv_pmos w=0.3u l=0.5u  as=0.12p ad=0.12p ps=1.4u pd=1.4u $ minimum area, little channel charge
XMpb   nodeb  nodea limitb rail sg13_hv_pmos w=0.3u l=0.5u  as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as XMpa

* injection dummies
* A pull-down that turns off drops its channel charge on a latch node that
* nothing holds yet. A half-size dummy on the complementary input returns it.
XMda   nodea  inb   nodea  gnd  sg13_hv_nmos w=1u   l=0.6u  as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ half of XMna, source and drain on the node
XMdb   nodeb  in    nodeb  gnd  sg13_hv_nmos w=1u   l=0.6u  as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ half of XMnb

* latch node loading
* The gate of each switching PMOS swings the full supply and kicks the other
* latch node while that node is only weakly held.
XCa    nodea  gnd   cap_cmim w=5.8u l=5.8u                                                      $ 50 fF keeps the kick near 50 mV
XCb    nodeb  gnd   cap_cmim w=5.8u l=5.8u                                                      $ as XCa

* output buffers
* outb is taken from out, so out leads on both edges and outb follows one
* inverter later. The boot switch relies on that order.
XMbp1  bufb   nodeb rail   rail sg13_hv_pmos w=0.5u l=0.5u  as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ light load on the latch node
XMbn1  bufb   nodeb gnd    gnd  sg13_hv_nmos w=0.3u l=0.6u  as=0.12p ad=0.12p ps=1.4u pd=1.4u $ light load on the latch node
XMbp2  out    bufb  rail   rail sg13_hv_pmos w=1u   l=0.5u  as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ drives the switch and the outb inverter
XMbn2  out    bufb  gnd    gnd  sg13_hv_nmos w=0.5u l=0.6u  as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ drives the switch and the outb inverter
XMbp3  outb   out   rail   rail sg13_hv_pmos w=1u   l=0.5u  as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ drives the switch
XMbn3  outb   out   gnd    gnd  sg13_hv_nmos w=0.5u l=0.6u  as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ drives the switch

.ends level_shifter
