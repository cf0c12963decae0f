* The cells of bench energy_split
* qcc_pair, extracted by Magic
* sa_latch, extracted by Magic
.subckt refgen vdd vss vr
