* two-pole loop with a Tian probe, for the phase margin measurement
* negative-feedback loop, return ratio 1000 / ((1 + s/2pi100) (1 + s/2pi1e5))
Ein a 0 0 x 1000
R1 a b 1k
C1 b 0 {1/(2*3.14159265*100*1k)}
E2 c 0 b 0 1
R2 c d 1k
C2 d 0 {1/(2*3.14159265*1e5*1k)}
Vprobe x d dc 0 ac 0
Iprobe 0 x dc 0 ac 0
Rload x 0 1meg
.control
set wr_singlescale
set wr_vecnames
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 50 1 100meg
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 50 1 100meg
let v1 = ac1.v(x)
let i1 = ac1.i(Vprobe)
let v2 = v(x)
let i2 = i(Vprobe)
wrdata tian.txt v1 i1 v2 i2
.endc
.end
