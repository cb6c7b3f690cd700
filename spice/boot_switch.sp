* ------------------------------------------------------------------------------
* boot_switch.sp: bootstrapped constant-VGS sampling switch
* ------------------------------------------------------------------------------

.subckt boot_switch in out clk clkb vboot rail gnd

* main switch
XMsw    in       gate     out      gnd  sg13_hv_nmos w=1u   l=0.6u as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ small channel charge for a flat pedestal, still a few ns into 1 pF

* battery
XCboot  top      bottom   cap_cmim w=10u l=10u                                                    $ 150 fF, ten times the gate node

* bottom plate
XMbot   in       gate     bottom   gnd  sg13_hv_nmos w=1u   l=0.6u as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ as the main switch, bottom plate settles with the sample
XMbrst  bottom   clkb     gnd      gnd  sg13_hv_nmos w=0.5u l=0.6u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ small, its channel charge kicks the floating battery at release

* The bottom plate floats between XMbrst opening and XMbot closing, while the
* falling topgate couples into the battery. XCbot keeps it above -0.1 V.
XCbot   bottom   gnd      cap_cmim w=5.8u l=5.8u                                                  $ 50 fF, 2.5% of the column line to charge at turn-on

* top plate to the gate
* The pull-down of topgate needs clk high and release high, so it opens
* before the top PMOS pull-up closes at turn-off and after the gate and
* bottom plate are let go at turn-on.
XMtop   gate     topgate  top      top  sg13_hv_pmos w=2u   l=0.5u as=0.8p  ad=0.8p  ps=4.8u pd=4.8u $ charges the gate node in well under 1 ns
XMpon   topgate  clk      pulldown gnd  sg13_hv_nmos w=0.5u l=0.6u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ only a small gate node to discharge
XMrel   pulldown release  gnd      gnd  sg13_hv_nmos w=0.5u l=0.6u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ as XMpon
XMpoff  topgate  clk      top      top  sg13_hv_pmos w=2u   l=0.5u as=0.8p  ad=0.8p  ps=4.8u pd=4.8u $ turns XMtop off within 0.1 ns, before XMgoff pulls the gate down

* turn-off kick absorbers
* Without XCpd the falling release edge drives the floating pulldown node
* below ground, which reopens XMpon and lets XMtop drag the battery down
* with the gate. XCrel holds release under its supply on the clkb edge.
XCpd    pulldown gnd      cap_cmim w=3.6u l=3.6u                                                  $ 20 fF against the XMrel gate swing
XCrel   release  gnd      cap_cmim w=3.6u l=3.6u                                                  $ 20 fF against the inverter's Miller kick

* release, one inverter after clkb, on the channel rail
XMrelp  release  clkb     rail     rail sg13_hv_pmos w=0.5u l=0.5u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ minimum-size inverter
XMreln  release  clkb     gnd      gnd  sg13_hv_nmos w=0.3u l=0.6u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ minimum-size inverter

* top plate recharge from vboot
* vboot can hardly sink current. clk leads both edges, so the vboot-side
* PMOS cuts the path before the battery moves at turn-on, and the gate-side
* PMOS joins it only after the gate has fallen at turn-off. Both n-wells sit
* on the top plate, the highest local node.
XMchgc  charge   clk      vboot    top  sg13_hv_pmos w=0.5u l=0.5u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ small, clk couples into vboot through it
XMchgg  top      gate     charge   top  sg13_hv_pmos w=1u   l=0.5u as=0.4p  ad=0.4p  ps=2.8u pd=2.8u $ recharge time set by vboot, not by this device

* gate discharge
XMgoff  gate     clkb     gnd      gnd  sg13_hv_nmos w=0.5u l=1u   as=0.2p  ad=0.2p  ps=1.8u pd=1.8u $ slower than XMbrst, so the top plate is down before XMchgg opens

.ends boot_switch
