offset bench: comparator input offset from a slow differential ramp at 0.785 vdd
* ============================================================================
* offset_top.sp   comparator input offset at the column's highest common mode
* ============================================================================
* The monotonic up-switching SAR raises both inputs, so the comparator takes
* its later decisions above vref. The highest common mode is the fifth
* decision on a full-scale vector: the mac bench at tt (extracted array,
* seed-7 vectors, second frame) has X at 1.414 V and Y at 1.410 V as the
* comparator clock rises, 0.785 vdd.

.param centre={0.785*vdd}
.include $ROOT/benches/offset.inc

.end
