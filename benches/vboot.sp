Tsuru VBOOT against AVDD
* ------------------------------------------------------------------------------
* vboot.sp: bootstrap reference swept over the supply range
* ------------------------------------------------------------------------------

Vavdd   avdd  gnd {vdd}
Ibias   avdd  ibias 5u
Vrst    vrst  gnd 1.40

* bias inside the drawn core, every pixel idle
Xcore   vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst vrst
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+       vrst ctail cdrain col col ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd core

.control
dc vavdd 3.0 3.6 0.05
meas dc vboot_min_v min v(vboot)
meas dc vboot_max_v max v(vboot)
let flat = 1000 * (vboot_max_v - vboot_min_v)
echo "vboot_flat_mv = $&flat"
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
