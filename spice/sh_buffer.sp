* ------------------------------------------------------------------------------
* sh_buffer.sp: unity-gain sample-and-hold output buffer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Amplifier with the inverting input as a port
* ------------------------------------------------------------------------------
* The input pair folds into NMOS sinks near 0.45 V, so the pair stays saturated
* with its gate at 0.1 V. The loop bench breaks the loop at inm.

.subckt sh_buffer_core in inm out vbp vbn avdd gnd

* input pair, wells on common source
XMtail  tail  vbp   avdd  avdd  sg13_hv_pmos w=8u   l=2u  ng=1  as=3.2p ad=3.2p ps=16.8u  pd=16.8u  ; 4 uA from the vbp contract
XMinp   f2    in    tail  tail  sg13_hv_pmos w=100u l=2u  ng=10 as=24p  ad=24p  ps=124.8u pd=124.8u ; 200 um2 for offset, near weak inversion
XMinm   f1    inm   tail  tail  sg13_hv_pmos w=100u l=2u  ng=10 as=24p  ad=24p  ps=124.8u pd=124.8u ; matched to XMinp

* folding sinks
XMsink1 f1    vgn   gnd   gnd   sg13_hv_nmos w=11u  l=20u ng=1  as=4.4p ad=4.4p ps=22.8u  pd=22.8u  ; 3.3 uA at 0.3 V overdrive, low gm for offset
XMsink2 f2    vgn   gnd   gnd   sg13_hv_nmos w=11u  l=20u ng=1  as=4.4p ad=4.4p ps=22.8u  pd=22.8u  ; matched to XMsink1

* NMOS cascodes
XMcas1  x     vcn   f1    gnd   sg13_hv_nmos w=10u  l=1u  ng=1  as=4p   ad=4p   ps=20.8u  pd=20.8u  ; wide for a low fold-node pole
XMcas2  o1    vcn   f2    gnd   sg13_hv_nmos w=10u  l=1u  ng=1  as=4p   ad=4p   ps=20.8u  pd=20.8u  ; matched to XMcas1

* cascoded PMOS mirror
XMld1   p1    x     avdd  avdd  sg13_hv_pmos w=4u   l=8u  ng=1  as=1.6p ad=1.6p ps=8.8u   pd=8.8u   ; long for low gm, small for the mirror pole
XMld2   p2    x     avdd  avdd  sg13_hv_pmos w=4u   l=8u  ng=1  as=1.6p ad=1.6p ps=8.8u   pd=8.8u   ; matched to XMld1
XMlc1   x     vpc   p1    avdd  sg13_hv_pmos w=5u   l=2u  ng=1  as=2p   ad=2p   ps=10.8u  pd=10.8u  ; cascode, mirror VSD near 0.4 V
XMlc2   o1    vpc   p2    avdd  sg13_hv_pmos w=5u   l=2u  ng=1  as=2p   ad=2p   ps=10.8u  pd=10.8u  ; matched to XMlc1

* Fold-node clamps. They hold f1 and f2 below about 1 V while one cascode is
* cut off in slewing, which shortens recovery. Longer or wider devices leak
* into the fold nodes at ss_hot and add offset.
XMclp1  gnd   gnd   f1    f1    sg13_hv_pmos w=1u   l=1u  ng=1  as=0.4p ad=0.4p ps=2.8u   pd=2.8u   ; off at 0.45 V, conducts above 0.8 V
XMclp2  gnd   gnd   f2    f2    sg13_hv_pmos w=1u   l=1u  ng=1  as=0.4p ad=0.4p ps=2.8u   pd=2.8u   ; matched to XMclp1

* output stage
XMdrv   out   o1    gnd   gnd   sg13_hv_nmos w=20u  l=1u  ng=1  as=8p   ad=8p   ps=40.8u  pd=40.8u  ; weak inversion for gm, reaches 0.1 V out
XMsrc   out   vbpf  avdd  avdd  sg13_hv_pmos w=14u  l=2u  ng=1  as=5.6p ad=5.6p ps=28.8u  pd=28.8u  ; 7 uA sets the rising slew
XCout   out   gnd         cap_cmim w=18.26u l=18.26u                                                ; 0.5 pF, halves the output stage's kT/C-like noise

* Source bias filter. Above the loop's crossover the output stage's current
* noise reaches the output unsuppressed, so XMsrc takes vbp through a
* 1 MHz low-pass referred to avdd.
XRf     vbp   vbpf  gnd   rhigh    w=0.5u l=100u                                                    ; about 300 kOhm, no DC current
XCf     vbpf  avdd        cap_cmim w=18.26u l=18.26u                                                ; 0.5 pF

* Miller compensation
* Rz sits on the o1 side of Cc. Its noise reaches the output in proportion
* to Rz gm(XMdrv), so it is kept within a few times 1/gm of XMdrv and the
* crossover is lowered with Cc instead. The buffer tracks through its whole
* phase and only the pedestal settles after the sample. Cc is not made
* larger because a slower slew ends after the column has settled, and the
* input pair's tail step then kicks the sampling capacitor by a few mV.
XCc     out   cz          cap_cmim w=30u l=30u                                                      ; 1.35 pF, crossover near 2.7 MHz and 2.7 V/us at ss_hot
XRz     cz    o1    gnd   rppd     w=1u  l=60u                                                      ; about 15 kOhm, zero near the crossover for 56 deg at ff_cold

* local bias
XMbsnk  vgn   vbp   avdd  avdd  sg13_hv_pmos w=1u   l=2u  ng=1  as=0.4p ad=0.4p ps=2.8u   pd=2.8u   ; 0.5 uA reference
XMrsnk  vgn   vgn   gnd   gnd   sg13_hv_nmos w=2u   l=20u ng=1  as=0.8p ad=0.8p ps=4.8u   pd=4.8u   ; sink diode, same length as the sinks
XMbcas  vcn   vbp   avdd  avdd  sg13_hv_pmos w=0.5u l=2u  ng=1  as=0.2p ad=0.2p ps=1.8u   pd=1.8u   ; 0.25 uA
XMrcas  vcn   vcn   gnd   gnd   sg13_hv_nmos w=0.5u l=24u ng=1  as=0.2p ad=0.2p ps=1.8u   pd=1.8u   ; sets the fold nodes near 0.45 V
XMbpc   vpc   vbn   gnd   gnd   sg13_hv_nmos w=0.5u l=4u  ng=1  as=0.2p ad=0.2p ps=1.8u   pd=1.8u   ; about 0.25 uA from the vbn contract
XMrpc   vpc   vpc   avdd  avdd  sg13_hv_pmos w=0.5u l=15u ng=1  as=0.2p ad=0.2p ps=1.8u   pd=1.8u   ; vpc about 1.4 V below avdd

.ends sh_buffer_core

* ------------------------------------------------------------------------------
* Unity-gain buffer
* ------------------------------------------------------------------------------

.subckt sh_buffer in out vbp vbn avdd gnd
Xcore   in    out   out   vbp   vbn   avdd  gnd   sh_buffer_core
.ends sh_buffer
