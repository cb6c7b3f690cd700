sh_buffer loop gain, Tian probe at the inverting input
* ------------------------------------------------------------------------------
* loop_buf.sp: sample-and-hold buffer loop gain bench
* ------------------------------------------------------------------------------

.include spice/sh_buffer.sp

* supply and bias references
Vdd     avdd  0     {vdd}
Ibp     vbp   0     2u
XMbp    vbp   vbp   avdd  avdd  sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Ibn     avdd  vbn   2u
XMbn    vbn   vbn   0     0     sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* held input on the 1 pF sampling capacitor
Vin     src   0     dc 0.10
Rsrc    src   in    1k
XCs     in    0     cap_cmim w=25.8u l=25.8u

* buffer with the loop broken between out and inm
Xbuf    in    fbin  fbout vbp   vbn   avdd  0     sh_buffer_core
Vprobe  fbin  fbout dc 0 ac 1
Iprobe  0     fbin  dc 0 ac 0

* next stage sampling capacitor and wire
XCload  fbout 0     cap_cmim w=18u l=18u
Cwire   fbout 0     20f

.control

* input at 0.10 V
alter vin dc = 0.10
ac dec 20 100 10g
wrdata loop_in0p10_v.txt v(fbin) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 100 10g
wrdata loop_in0p10_i.txt v(fbin) i(vprobe)
alter vprobe ac = 1
alter iprobe ac = 0

* input at 0.80 V
alter vin dc = 0.80
ac dec 20 100 10g
wrdata loop_in0p80_v.txt v(fbin) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 100 10g
wrdata loop_in0p80_i.txt v(fbin) i(vprobe)
alter vprobe ac = 1
alter iprobe ac = 0

* input at 1.45 V
alter vin dc = 1.45
ac dec 20 100 10g
wrdata loop_in1p45_v.txt v(fbin) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 100 10g
wrdata loop_in1p45_i.txt v(fbin) i(vprobe)
alter vprobe ac = 1
alter iprobe ac = 0
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
