offset bench: comparator input offset from a slow differential ramp at vref
* ============================================================================
* offset.sp   comparator input offset with both inputs about vref
* ============================================================================
* The column's first decision of every frame is taken near here.

.param centre={vref}
.include $ROOT/benches/offset.inc

.end
