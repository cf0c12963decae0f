* The cells of bench row_ramp
* qcc_pair, extracted by Magic
.subckt qcc_pair a b
.ends
* sa_latch, extracted by Magic
.subckt sa_latch a b
.ends
