* offset.sp   residual offset with full-scale plate offset, both spin directions
*-----------------------------------------------------------------------------

.include common/offset_frames.inc
.end
