double-injection probe on a loop of known gain
g1 0 g out 0 20u
cg g 0 50f
rg g 0 100meg
g2 drv 0 g 0 25u
rdrv drv 0 50meg
vprobe out drv dc 0 ac 1
iprobe 0 drv dc 0 ac 0
r1 out n1 2k
c1 n1 0 10p
r2 n1 far 2k
c2 far 0 10p

.control
ac dec 40 10 1g
alter @iprobe[acmag]=1
alter @vprobe[acmag]=0
ac dec 40 10 1g
let tv = -ac1.v(drv)/(ac1.v(drv)+1)
let ti = (1+ac2.i(vprobe))/(-ac2.i(vprobe))
let t = (tv*ti-1)/(tv+ti+2)
wrdata probe.dat t
.endc
.end
