* ------------------------------------------------------------------------------
* eclipse_clamp.sp: column-line floors, eclipse and buffer range
* ------------------------------------------------------------------------------

.subckt eclipse_clamp col clk vrst vbp vbn avdd gnd

* floor reference, a replica of the clamp referred to VRST
* The clamp carries the 20 uA sink at five times the replica's current
* density, so the reset sample of a pixel that discharges before it stays
* 0.11 to 0.14 V under VRST over corners (block runs of the model bench).
XMfs    floor  vbp    avdd   avdd sg13_hv_pmos w=2u   l=2u   as=0.8p  ad=0.8p  ps=4.8u pd=4.8u ; 1 uA, half the vbp unit
XMfd    floor  floor  vrst   gnd  sg13_hv_nmos w=2u   l=1u   as=0.8p  ad=0.8p  ps=4.8u pd=4.8u ; a quarter of the clamp

* enable, the reset channel's phase held about 80 ns past its sample
* The clamp takes about 7 uA from the follower while it is on, so it must not
* let go while the reset sample is taken. It lets go within the hold, so the
* loop has recovered before the next row is selected.
XMkp    clkn   clk    avdd   avdd sg13_hv_pmos w=0.5u l=0.5u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u ; minimum-size inverter
XMkn    clkn   clk    gnd    gnd  sg13_hv_nmos w=0.3u l=0.6u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; minimum-size inverter
XMdp    delay  clkn   avdd   avdd sg13_hv_pmos w=1u   l=0.5u as=0.4p  ad=0.4p  ps=2.8u pd=2.8u ; charges the delay node at once
XMds    delay  clkn   limit  gnd  sg13_hv_nmos w=0.3u l=0.6u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; discharge while the phase is low
XMdl    limit  vbn    gnd    gnd  sg13_hv_nmos w=1u   l=2u   as=0.4p  ad=0.4p  ps=2.8u pd=2.8u ; about 1 uA
XCd     delay  gnd    cap_cmim w=5.8u l=5.8u                                                      ; 50 fF, about 80 ns to mid-rail
XMep    enb    delay  avdd   avdd sg13_hv_pmos w=0.5u l=0.5u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u ; minimum-size inverter
XMen    enb    delay  gnd    gnd  sg13_hv_nmos w=0.3u l=0.6u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; minimum-size inverter
XMfp    en     enb    avdd   avdd sg13_hv_pmos w=0.5u l=0.5u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u ; minimum-size inverter
XMfn    en     enb    gnd    gnd  sg13_hv_nmos w=0.3u l=0.6u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; minimum-size inverter

* clamp gate
XMtn    floor  en     gate   gnd  sg13_hv_nmos w=0.3u l=0.6u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; pass, with XMtp
XMtp    floor  enb    gate   avdd sg13_hv_pmos w=0.5u l=0.5u as=0.2p  ad=0.2p  ps=1.8u pd=1.8u ; passes the floor near 2.4 V
XMoff   gate   enb    gnd    gnd  sg13_hv_nmos w=0.3u l=0.6u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; holds the clamp off through the signal phase

* clamp
* With the floor on its gate it passes about 4 uA of the sink's current
* while the column sits at VRST, which the loop takes from the follower. A
* higher floor took more, and the loop then lagged a bright pixel's droop
* after release by a few millivolts more.
XMclamp avdd   gate   col    gnd  sg13_hv_nmos w=8u   l=1u   as=3.2p  ad=3.2p  ps=16.8u pd=16.8u ; 20 uA 0.11 to 0.14 V under VRST

* signal floor
* A pixel held by its reset device near -0.06 V would take the column line
* and the held signal sample to 0 V, where the buffer cannot follow and its
* first stage runs to the rail. Its recovery then lasts into the next row's
* signal phase. This follower holds the line near 22 mV, inside the
* buffer's range, by carrying the sink's triode current there.
XMlr    low    low    gnd    gnd  sg13_hv_nmos w=6u   l=2u   as=2.4p  ad=2.4p  ps=12.8u pd=12.8u ; denser than the follower, so the floor sits above ground
XMls    low    vbp    avdd   avdd sg13_hv_pmos w=2u   l=2u   as=0.8p  ad=0.8p  ps=4.8u pd=4.8u ; 1 uA, half the vbp unit
XMlow   avdd   low    col    gnd  sg13_hv_nmos w=40u  l=2u   as=16p   ad=16p   ps=80.8u pd=80.8u ; 5 uA at its floor, 0.2 uA at 0.15 V and 105 C

.ends eclipse_clamp
