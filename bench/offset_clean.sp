* offset_clean.sp   residual offset of balanced plates, edge charge alone
*-----------------------------------------------------------------------------

.include common/offset_frames.inc
.param dr = 0
.end
