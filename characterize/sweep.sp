gm/ID table sweep of @DEVICE@ at @CORNER@
.lib cornerMOShv.lib mos_@PROCESS@
.temp @TEMP@

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0

@INSTANCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @VECTORS@
@SWEEPS@
.endc
.end
