* ============================================================================
* energy_column.sp   small column for the energy split tests
* ============================================================================
* Every block is a 1 kohm load on one supply net, and the header joins
* vdd_drv to vdd.

.subckt load a vss
R1 a vss 1k
.ends load

.subckt header vdd vdd_drv
R1 vdd vdd_drv 1m
.ends header

.subckt small_column vdd vss vref
Xrow0     vdd_drv vss load
Xbst_row  vdd     vss load ; from vdd
Xbp_x0    vref
+ vss load
Xgate     vdd vdd_drv header
Cwire_row vdd_drv vss 10f
.ends small_column
