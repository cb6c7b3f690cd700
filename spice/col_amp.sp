* ------------------------------------------------------------------------------
* col_amp.sp: column foot of the pixel amplifier
* ------------------------------------------------------------------------------

.subckt col_amp ctail cdrain mirror col vbp vbpc vbn vbnc avdd gnd

* tail, 12 uA
XMtail  tail  vbp  avdd  avdd sg13_hv_pmos w=24.5u l=2u   ng=1 as=9.8p  ad=9.8p  ps=49.8u pd=49.8u ; 6 units, 2% more for its low VSD
XMtailc ctail vbpc tail  avdd sg13_hv_pmos w=24.5u l=0.5u ng=1 as=9.8p  ad=9.8p  ps=49.8u pd=49.8u ; short and wide, low VSD

* mirror, diode on the feedback side
* The feedback half is a copy of the pixel at the column's foot, in the core,
* and its drain is the mirror port.
XMmd    mirror mirror gnd gnd sg13_hv_nmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u ; unit density, bus near 0.8 V
XMmo    cdrain mirror gnd gnd sg13_hv_nmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u ; matches the diode

* stage 2, 8 uA
* Same current density as the mirror, so the bus rests where the diode does.
XMcs    stage2 cdrain gnd  gnd  sg13_hv_nmos w=8u  l=2u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u ; 8 uA at the mirror density
XMload  stage2 vbp    avdd avdd sg13_hv_pmos w=16u l=2u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u ; 4 units of w=4u l=2u

* drain-bus clamp, 1 uA
* A full-scale rising step cuts the pixel off, so the mirror pulled cdrain to
* 0.1 V and its recovery through Cc lifted the column 0.23 V over VRST. The
* clamp sources current into cdrain only below about 0.5 V, two NMOS VGS
* under its gate, so it tracks the mirror over corners and stays off at rest.
XMcref  clamp  vbp    avdd   avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; 1 uA from vbp
XMcd1   clamp  clamp  stack  gnd  sg13_hv_nmos w=12u l=2u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u ; wide diodes keep the clamp gate low
XMcd2   stack  stack  gnd    gnd  sg13_hv_nmos w=12u l=2u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u ; near 1.37 V at tt
XMclamp avdd   clamp  cdrain gnd  sg13_hv_nmos w=4u  l=2u ng=1 as=1.6p ad=1.6p ps=8.8u  pd=8.8u  ; leaks about 1 nA at rest, 105 C

* Miller compensation, 1.2 pF
XCc     cdrain zero cap_cmim w=28.3u l=28.3u ; UGF near 4 MHz, 10 V/us
XRz     zero stage2 gnd rppd w=0.5u l=40u ; about 21 kOhm, zero into the LHP

* follower into the column line, 20 uA sink
* Wide follower keeps VGS low, because it sets the top of the column range.
XMfol   avdd  stage2 col  gnd sg13_hv_nmos w=40u l=1u   ng=1 as=16p ad=16p ps=80.8u pd=80.8u ; 0.5 uA per square
XMsinkc col   vbnc   sink gnd sg13_hv_nmos w=21u l=0.6u ng=1 as=8.4p ad=8.4p ps=42.8u pd=42.8u ; short and wide, low VDS
XMsink  sink  vbn    gnd  gnd sg13_hv_nmos w=21u l=2u   ng=1 as=8.4p ad=8.4p ps=42.8u pd=42.8u ; 10.5 units, low VDS costs 5%

.ends col_amp
