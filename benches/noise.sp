Tsuru noise: .noise of the tracking channel on the column and of one buffer
* ------------------------------------------------------------------------------
* noise.sp: noise densities for the CDS estimate
* ------------------------------------------------------------------------------

* The signal channel tracks pixel 0 through the column as in a signal
* sample, with its switch, Cs and buffer in place. The switch's own channel
* noise stays in the density at Cs and is counted again in the kT/C term,
* which overstates the estimate slightly.

.include spice/sh_channel.sp
.include spice/column.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd     avdd    0      {vdd}
Vvddl   vddl    0      {vddl}
Vrst    vrst    0      1.40
Ibias   avdd    ibias  5u
Vsense0 sense0  0      0.8 ac 1

* signal phase high (tracking), reset phase low (holding)
Vshs    shs     0      {vddl}
Vshr    shr     0      0

* ------------------------------------------------------------------------------
* Column, pixel 0 selected
* ------------------------------------------------------------------------------

* The row driver holds a selected line at 0 V and the others at avdd, and
* every reset line at vab.
Rsel    0       sel    2k
Csel    sel     0      0.5p

Xcolumn sense0 vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst
+       vab vab vab vab vab vab vab vab vab vab vab vab vab vab vab vab
+       sel avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+       vrst ibias vab shs shr outs outr vddl avdd 0 column

* next stage
Xnexts  outs    0      cap_cmim w=18.26u l=18.26u
Xnextr  outr    0      cap_cmim w=18.26u l=18.26u

* ------------------------------------------------------------------------------
* Charge that floats at DC
* ------------------------------------------------------------------------------

* The tracking switch's battery has no DC path, so its charge is set by a
* source through 1 GOhm, noisy=0 keeping the resistor out of .noise. Above
* 1 kHz the path is open, and below it the battery follows the column as
* it would alone. The source is set to VBOOT, the charge at the end of hold.
* Sharing with the gate node at turn-on lowers the real drive by about
* 0.1 V, which only narrows the switch's band, so the estimate errs high.
Vbattery charge  xcolumn.xsignal.xswitch.bottom 1.6
Rbattery charge  xcolumn.xsignal.xswitch.top    1G noisy=0

* the held reset sample, on the same terms
Rheld   xcolumn.xreset.cs xcolumn.col 1G noisy=0

* On the drawn core the point failed gmin and source stepping at tt and
* 105 C without rshunt. 1 TOhm from every node is the size of gmin beside
* every junction, as in the column rig.
.options rshunt=1e12

* Without a start at the sense level the operating point fails at ss and
* falls back to a transient one, which leaves the battery unsettled.
.nodeset v(xcolumn.col)=0.8 v(xcolumn.xsignal.cs)=0.8 v(xcolumn.xreset.cs)=0.8
+        v(outs)=0.8 v(outr)=0.8 v(bout)=0.8

* ------------------------------------------------------------------------------
* One buffer, input held by a source, next-stage load
* ------------------------------------------------------------------------------

Vbuffer bin     0      0.8 ac 1
Xbuffer bin     bout   xcolumn.vbp xcolumn.vbn avdd 0 sh_buffer
Xload   bout    0      cap_cmim w=18.26u l=18.26u

.control

* tracking operating point
op
let boot = v(xcolumn.vboot)
echo "vboot_v = $&boot"
alter vbattery dc = $&boot
op
let drive = v(xcolumn.xsignal.xswitch.gate) - v(xcolumn.col)
let error = 1e6 * (v(xcolumn.xsignal.cs) - v(xcolumn.col))
let cs = 1e15 * @c.xcolumn.xsignal.xcs.c1[capacitance]
echo "gate_drive_v = $&drive"
echo "track_error_uv = $&error"
echo "cs_ff = $&cs"

* tracking path at Cs, with the main switch's own share
noise v(xcolumn.xsignal.cs) vsense0 dec 20 1 1g 1
setplot previous
wrdata noise_track.txt onoise_spectrum onoise_n.xcolumn.xsignal.xswitch.xmsw.nsg13_hv_nmos

* The gain is read at 1 Hz, where the output and input-referred densities
* of the same run differ by exactly the low-frequency gain.
let column = onoise_spectrum[0] / inoise_spectrum[0]
echo "column_gain = $&column"

* buffer, with the nulling resistor's share to show that rppd is noisy
noise v(bout) vbuffer dec 20 1 1g 1
setplot previous
wrdata noise_buffer.txt onoise_spectrum onoise_n.xbuffer.xcore.xrz.nr1
let buffer = onoise_spectrum[0] / inoise_spectrum[0]
echo "buffer_gain = $&buffer"
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
