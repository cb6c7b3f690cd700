Tsuru supply coupling: AC from AVDD to the sense node and column
* ------------------------------------------------------------------------------
* supply_ac.sp: AVDD ripple paths at 100 kHz
* ------------------------------------------------------------------------------

.param swgate=2.6

Vdd     avdd   0     {vdd} ac 1
Vrst    vrst   0     1.40
Vjoin   fb     col   0

* sense0 hangs on 1 GOhm, far above the 64 MOhm of 25 fF at 100 kHz, which
* stands for the floating node's stored charge
Vhold   hold   0     0.8
Rsense0 hold   sense0 1e9

.include benches/rig/foot_rig.sp

* one buffer on the supply, input held
Vbuffer bin    0     0.8
Xbuffer bin    bout vbp vbn avdd 0 sh_buffer
Xload   bout   0     cap_cmim w=18.26u l=18.26u

.control
op
let departure = 1000 * abs(v(col) - v(sense0))
echo "op_departure_mv = $&departure"
ac lin 1 100k 100k
let coupling = 100 * mag(v(sense0))
echo "sense_coupling_pct = $&coupling"
let buffer = -20 * log10(mag(v(bout)))
echo "buffer_rejection_db = $&buffer"
alter rsense0 1
ac lin 1 100k 100k
let rejection = -20 * log10(mag(v(col)))
echo "col_rejection_db = $&rejection"
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc
.end
