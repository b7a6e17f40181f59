matching pairs, @DEVICE@ W=@W@u L=@L@u
.lib cornerMOShv.lib @CORNER@
.option seed=@SEED@

vg g 0 0
vd d 0 @VDS@

@INSTANCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@ALTERS@
@SAVES@
dc vg 0 @VGSTOP@ @VGSTEP@
@WRITES@
.endc

.end
