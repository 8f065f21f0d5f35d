energy split check: the small column with its domain sources
.include COLUMN
.include STIMULUS
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}
Xcolumn vdd 0 vref small_column
.tran 1n 100n
.end
