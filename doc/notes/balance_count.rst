=====================================
Column-line balance set on schematics
=====================================

The column bench on the first extracted array of this cut read a column
gain error of +10.2 % at tt with 17 top-plate copies on each column line
(``signoff sim signoff/mac_column.toml column --corner tt``, extracted
array), where the schematic read -0.1 %.

Cause: the count was set on schematic cells, whose top plate carries only
its devices (Cpc of 5.25 fF at tt). Each drawn top plate also carries about
4.3 fF of wiring, and the twin or mid node about 1 fF, so Cpc roughly doubles,
and with it the line load 16 Cu' Cpc / Cu that sets the gain to one. The
drawn column line itself carries about 70 fF against the 10 fF estimate,
which makes up only part of it.

Fix: the count is set on the extracted array. A copy moves the gain by about
0.6 % at tt. With the strips of copies first drawn loosely, 29 copies read
+3.3 % and 35 read -0.36 %; once the strips were compacted, 34 read +0.77 %
and 35 read +0.14 %, so the count is 35. The share bench, which builds the
line from schematic cells, then reads the line as over-balanced (-9.4 % at
tt).

After the column lines moved off the bit lines (note "Offset of the column on
the drawn array"),
the kick that the bit lines had put on the lines in the zero frame was gone,
and 35 copies read -3.24 % at tt. 30 copies then read -0.49 % and 29 read
-0.07 %, so the count is now 29 (``column``, tt, extracted array, run with
``python3 -m mactools.ngrun benches/column.sp --swap`` of the extracted
netlist).
