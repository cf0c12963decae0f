* column of the row records

* comparator with its output loads
* The row and load records place rodqcc only through this subcircuit, so that a
* port added to rodqcc is one edit here.
.subckt row_column vdd vss pixel ramp copy cs_reset out_reset transfer own_input latch out
xcomparator vdd vss pixel ramp copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out vss 20f
cload_b out_b vss 20f
.ends row_column
