Tsuru noise: .noise of the tracking path and one buffer
* ------------------------------------------------------------------------------
* noise.sp: noise densities for the CDS estimate
* ------------------------------------------------------------------------------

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
noise v(col) vsense0 dec 20 1 1g
setplot noise1
wrdata noise_track.txt onoise_spectrum
noise v(bout) vbuffer dec 20 1 1g
setplot noise3
wrdata noise_buffer.txt onoise_spectrum
rusage time
.endc
.end
