* loop_ideal.cir: three-pole loop of known margins for the Tian probe
.param gain=1000 c1=159.155n c2=159.155p c3=0
Vin in 0 0
E1 n1 0 in fbin {gain}
R1 n1 n2 1k
C1 n2 0 {c1}
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 {c2}
E3 n5 0 n4 0 1
R3 n5 fbout 1k
C3 fbout 0 {c3}
Vprobe fbin fbout dc 0 ac 1
Iprobe 0 fbin dc 0 ac 0
.control
ac dec 40 10 10g
wrdata loop_CASE_v.txt v(fbin) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 10g
wrdata loop_CASE_i.txt v(fbin) i(vprobe)
.endc
.end
