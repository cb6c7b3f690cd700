loop_core: column loop gain of the drawn core by a Tian probe at the feedback input

.param swgate=0

Vdd    avdd   0     {vdd}
Vrst   vrst   0     1.40
Vsense sense0 0     0.80
Ibias  avdd   ibias 5u

* ------------------------------------------------------------------------------
* Core with pixel 0 selected and pixel 1 idle
* ------------------------------------------------------------------------------

* The row driver holds a selected line at 0 V and the others at avdd.
Rsel    0      sel0  2k
Csel    sel0   0     0.5p

Xcore   sense0 vrst 0 0 sel0 avdd vrst ctail cdrain col fb
+       ibias vbp vbpc vbn vbnc vboot vwell avdd 0 core

* ------------------------------------------------------------------------------
* The column's other 14 pixels and their bus
* ------------------------------------------------------------------------------

Xpixel2  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel3  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel4  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel5  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel6  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel7  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel8  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel9  vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel10 vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel11 vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel12 vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel13 vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel14 vrst vrst 0 avdd ctail cdrain vwell 0 pixel
Xpixel15 vrst vrst 0 avdd ctail cdrain vwell 0 pixel

* The pixel is drawn at the column pitch with its own length of every bus,
* so each extracted pixel above carries its bus wiring and no estimate is
* added here.

* ------------------------------------------------------------------------------
* Column line and sampling capacitor
* ------------------------------------------------------------------------------

Cline   col    0      2p

* The bootstrapped gate has no DC operating point, so the switch's main
* device gets its tracking drive (sense level plus about 1.8 V of VBOOT)
* from a source, or 0 V to hold.
XMsw    col    swgate samp 0 sg13_hv_nmos w=1u l=0.6u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Vswgate swgate 0      {swgate}
XCs     samp   0      cap_cmim w=25.82u l=25.82u

* With the switch open, samp had no DC path and every operating point fell
* back to ngspice's transient one. 1 GOhm stands for the held charge.
Rhold   samp   col    1G

* loop broken at the feedback gate
Vprobe fb  col dc 0 ac 1
Iprobe 0   fb  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set levels = ( 0.15 0.80 1.40 )
set names  = ( in0p15 in0p80 in1p40 )
set states = ( open closed )
set gates  = ( 1.95 2.60 3.20 )
let departure = 0

let n = 1
while n <= 3
  alter vsense dc = $levels[$&n]
  let k = 1
  while k <= 2
    if k = 1
      alter vswgate dc = 0
    else
      alter vswgate dc = $gates[$&n]
    end
    set case = {$names[$&n]}_{$states[$&k]}

    * operating point, column against the sense node
    op
    let offset = 1000 * abs(v(col) - v(sense0))
    echo "* $case: column $&offset mV from the sense node"
    if offset > departure
      let departure = offset
    end

    ac dec 20 100 10g
    wrdata loop_{$case}_v.txt v(fb) i(vprobe)
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 20 100 10g
    wrdata loop_{$case}_i.txt v(fb) i(vprobe)
    alter vprobe ac = 1
    alter iprobe ac = 0

    let k = k + 1
  end
  let n = n + 1
end
echo "op_departure_mv = $&departure"
rusage time
.endc

.end
