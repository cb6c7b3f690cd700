Tsuru VBOOT against AVDD
* ------------------------------------------------------------------------------
* vboot.sp: bootstrap reference swept over the supply range
* ------------------------------------------------------------------------------

Vavdd   avdd  gnd {vdd}
Ibias   avdd  ibias 5u
Xbias   ibias vbp vbpc vbn vbnc vboot vwell avdd gnd bias

.control
dc vavdd 3.0 3.6 0.05
meas dc vboot_min_v min v(vboot)
meas dc vboot_max_v max v(vboot)
let flat = 1000 * (vboot_max_v - vboot_min_v)
echo "vboot_flat_mv = $&flat"
.endc
.end
