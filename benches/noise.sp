Tsuru noise: .noise of the tracking path and one buffer
* ------------------------------------------------------------------------------
* noise.sp: noise densities for the CDS estimate
* ------------------------------------------------------------------------------

* The tracking path is taken at the sampling capacitor with the switch on,
* so the switch and Cs band-limit the column noise as in the sample. The
* switch's own channel noise stays in that density and is counted again in
* the kT/C term, which overstates the estimate slightly.
.param swgate=2.6

Vdd     avdd   0     {vdd}
Vrst    vrst   0     1.40
Vsense0 sense0 0     0.8 ac 1
Vjoin   fb     col   0

.include benches/rig/foot_rig.sp

* ------------------------------------------------------------------------------
* One buffer, input held by a source, next-stage load
* ------------------------------------------------------------------------------

Vbuffer bin    0     0.8 ac 1
Xbuffer bin    bout vbp vbn avdd 0 sh_buffer
Xload   bout   0     cap_cmim w=18.26u l=18.26u

.control

* tracking path, with the switch's own share
noise v(samp) vsense0 dec 20 1 1g 1
setplot noise1
wrdata noise_track.txt onoise_spectrum onoise_n.xmsw.nsg13_hv_nmos

* buffer, with the nulling resistor's share to show that rppd is noisy
noise v(bout) vbuffer dec 20 1 1g 1
setplot noise3
wrdata noise_buffer.txt onoise_spectrum onoise_n.xbuffer.xcore.xrz.nr1
rusage time
.endc
.end
