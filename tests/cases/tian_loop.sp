known loop: two poles at 1 kHz and 100 kHz, dc loop gain 100 x 10/11
.param vac=1 iac=0
E1 n1 0 0 inp 100
R1 n1 p1 1k
C1 p1 0 159.155n
E2 n2 0 p1 0 1
R2 n2 out 1k
C2 out 0 1.59155n
Rs out a 1k
Vprobe a inp DC 0 AC {vac}
Iprobe 0 inp DC 0 AC {iac}
Rin inp 0 10k
.control
ac dec 20 10 100meg
let vx1 = v(inp)
let ix1 = i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 100meg
let vx2 = v(inp)
let ix2 = i(vprobe)
set wr_singlescale
wrdata {out} ac1.vx1 ac1.ix1 vx2 ix2
.endc
.end
