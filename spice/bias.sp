* ------------------------------------------------------------------------------
* bias.sp: bias mirror, bootstrap reference and well filter
* ------------------------------------------------------------------------------

.subckt bias ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd

* reference, 5 uA from IBIAS
XMref  ibias ibias gnd  gnd  sg13_hv_nmos w=5u   l=2u ng=1 as=2p    ad=2p    ps=10.8u pd=10.8u ; contract density, 1 uA per square

* Every branch below hangs from the reference alone, with no cascode inside the
* bias, so no second operating point exists and no start-up circuit is needed.
* The cascode gates suit cascodes of the source's W at L 0.6u (NMOS) or 0.5u
* (PMOS).

* vbp, 2.5 uA
XMpn   vbp   ibias gnd  gnd  sg13_hv_nmos w=2.35u l=2u ng=1 as=0.94p ad=0.94p ps=5.5u  pd=5.5u ; 6% under half, for its larger VDS
XMpd   vbp   vbp   avdd avdd sg13_hv_pmos w=5u   l=2u ng=1 as=2p    ad=2p    ps=10.8u pd=10.8u ; w=4u l=2u carries 2 uA at vbp

* vbn, 2.5 uA
XMnp   vbn   vbp   avdd avdd sg13_hv_pmos w=5u   l=2u ng=1 as=2p    ad=2p    ps=10.8u pd=10.8u ; 2.5 uA
XMnd   vbn   vbn   gnd  gnd  sg13_hv_nmos w=2.5u l=2u ng=1 as=1p    ad=1p    ps=5.8u  pd=5.8u ; w=2u l=2u carries 2 uA at vbn

* vbnc, 2.5 uA
XMcp   vbnc  vbp   avdd avdd sg13_hv_pmos w=5u   l=2u ng=1 as=2p    ad=2p    ps=10.8u pd=10.8u ; 2.5 uA
XMcd   vbnc  vbnc  gnd  gnd  sg13_hv_nmos w=0.6u l=2.4u ng=1 as=0.24p ad=0.24p ps=2u    pd=2u ; sinks near 0.25 V VDS

* vbpc, 2.5 uA
XMdn   vbpc  vbn   gnd  gnd  sg13_hv_nmos w=2.35u l=2u ng=1 as=0.94p ad=0.94p ps=5.5u  pd=5.5u ; 2.5 uA at its larger VDS
XMdd   vbpc  vbpc  avdd avdd sg13_hv_pmos w=2u   l=2u   ng=1 as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u ; tail sources near 0.25 V VSD

* bootstrap reference, 1 uA diode and 2 uA follower
* PMOS follower on a diode fed from vbp, so vboot is referred to ground.
XMbn   nboot nboot gnd   gnd   sg13_hv_nmos w=0.6u l=4u ng=1 as=0.24p ad=0.24p ps=2u pd=2u ; weak diode, about 0.95 V
XMbns  nboot vbp   avdd  avdd  sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; 1 uA
XMbf   gnd   nboot vboot vboot sg13_hv_pmos w=12u l=2u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u ; well on source, no body effect
XMbfs  vboot vbp   avdd  avdd  sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; 2 uA, recharges both batteries

* anti-blooming reference, about 33 nA
* The diode is a replica of the pixel's reset device, ten units of its size,
* so vab holds a reset gate just at the edge of conduction.
XMabs  vab   vbp   avdd  avdd  sg13_hv_pmos w=0.5u l=16u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; long, from vbp
XMabr  vab   vab   gnd   gnd   sg13_hv_nmos w=3u l=0.6u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u ; 10 units of w=0.3u l=0.6u

* vboot reservoir
* Each switch shares its 150 fF battery with vboot at turn-off. Without a
* reservoir a battery left low at power-up pulled vboot to 0.8 V at ss_cold,
* and the next switch then turned on with its gate below ground.
XCres  vboot gnd   cap_cmim w=36.5u l=36.5u ; 2 pF, about 7 times both batteries

* filtered n-well supply
* The pixels' input PMOS and the foot's Mfb take their n-wells from vwell, a
* low-pass copy of avdd, because the well is their largest path for supply
* ripple onto the floating sense node. Rhigh is used over a MOS pseudo-resistor
* because its value holds over corners, so 1 nA of well leakage costs under
* 2 mV. The 10 pF is split in two to stay under the largest MIM device.
XRwell  avdd  vwell gnd   rhigh    w=0.5u l=510u ; about 1.5 MOhm
XCwell1 vwell gnd   cap_cmim w=57.7u l=57.7u ; 5 pF
XCwell2 vwell gnd   cap_cmim w=57.7u l=57.7u ; 5 pF, corner near 10 kHz with Rwell

* power-up bypass
* A fast supply ramp would leave the well far behind the pixels' sources and
* forward-bias them. Mwbp shorts the filter while its gate, a slower copy of
* avdd, still lags, and is off (VSG = 0) once the supply has settled. The
* gate filter is fed from avdd, not from vwell, because charging Cgate out of
* the well filter after Mwbp had closed left vwell 24 mV low at 105 C, to
* recover over the 15 us of the filter through the first frame.
XRgate  avdd  wgate gnd   rhigh    w=0.5u l=510u ; about 1.5 MOhm
XCgate  wgate gnd   cap_cmim w=18.26u l=18.26u ; 0.5 pF, 0.8 us, off a few us after the ramp
XMwbp   vwell wgate avdd  avdd  sg13_hv_pmos w=40u l=0.5u ng=1 as=16p ad=16p ps=80.8u pd=80.8u ; outruns the tail from avdd near 0.6 V

.ends bias
