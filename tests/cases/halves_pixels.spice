* halves_pixels.spice: two pixels and a feedback copy, written by hand
.subckt pair sense0 sense1 fb rst0 rst1 sel0 sel1 vrst ctail cdrain mirror
+ vbpc vwell avdd gnd
X0 vrst rst0 sense0 gnd sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.6u
X1 ctail sel0 p0_shared vwell sg13_hv_pmos ad=1p pd=6.7u as=1p ps=6.7u w=3u l=0.5u
X2 cdrain sense0 p0_shared vwell sg13_hv_pmos ad=1p pd=6.7u as=1p ps=6.7u w=3u l=0.5u
X3 sense1 rst1 vrst gnd sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.6u
X4 p1_shared sel1 ctail vwell sg13_hv_pmos ad=1p pd=6.7u as=1p ps=6.7u w=3u l=0.5u
X5 p1_shared sense1 cdrain vwell sg13_hv_pmos ad=1p pd=6.7u as=1p ps=6.7u w=3u l=0.5u
X6 ctail gnd feedback_shared vwell sg13_hv_pmos ad=1p pd=6.7u as=1p ps=6.7u w=3u l=0.5u
X7 mirror fb feedback_shared vwell sg13_hv_pmos ad=1p pd=6.7u as=1p ps=6.7u w=3u l=0.5u
X8 vrst gnd fb gnd sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.6u
X9 ctail vbpc foot_tail avdd sg13_hv_pmos ad=1p pd=6.7u as=1p ps=6.7u w=3u l=0.5u
X10 sense0 gnd cap_cmim l=3.8u w=8.54u
X11 gnd sense0 dantenna l=4.52u w=6.28u
Cw0 gnd sense0 1.5e-15
Cw1 p0_shared sense0 5e-16
Cw2 sense0 vwell 4e-16
Cw3 sense0 vrst 3e-16
Cw4 rst0 sense0 2e-16
Cw5 sel0 sense0 0.1f
Cw6 ctail sense0 5e-17
Cw7 cdrain sense0 8e-17
Cw8 sense0 sense1 7e-17
Cw9 sel1 sense0 6e-17
Cw10 sense0 fb 4e-17
Cw11 mirror sense0 2e-17
Cw12 vrst sense0 1e-16
Cw13 gnd sense1 1.2e-15
Cw14 p1_shared sense1 5e-16
Cw15 ctail p0_shared 1e-15
Cw16 gnd p0_shared 6e-16
Cw17 cdrain ctail 2e-15
Cw18 cdrain gnd 7e-16
Cw19 ctail gnd 3e-15
Cw20 fb gnd 1.8e-15
Cw21 gnd mirror 5e-15
Cw22 ctail feedback_shared 1e-15
Cw23 ctail p1_shared 1e-15
Cw24 fb feedback_shared 5e-16
.ends pair
