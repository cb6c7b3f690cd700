loop_col: column loop gain by a Tian probe at the feedback input

.param swgate=0

Vdd    avdd   0     {vdd}
Vrst   vrst   0     1.40
Vsense sense0 0     0.80

.include benches/rig/foot_rig.sp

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
shell env PYTHONPATH=$ROOT python3 -m tsuru.cpu_probe
.endc

.end
