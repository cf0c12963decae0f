* phase lines

* meter and line resistance
* Each phase runs from its buffer through a 0 V meter and redge to the pin. The
* deck defines redge, so that a sweep of it slows every edge at the pins.
vline_cs_reset cs_reset_buffer cs_reset_meter 0
vline_out_reset out_reset_buffer out_reset_meter 0
vline_transfer transfer_buffer transfer_meter 0
vline_own_input own_input_buffer own_input_meter 0
vline_latch latch_buffer latch_meter 0
rline_cs_reset cs_reset_meter cs_reset {redge}
rline_out_reset out_reset_meter out_reset {redge}
rline_transfer transfer_meter transfer {redge}
rline_own_input own_input_meter own_input {redge}
rline_latch latch_meter latch {redge}

* line capacitance
* cphase stands for the rest of a shared phase line, so that redge sets one edge
* for every pin whatever its own load.
cphase_cs_reset cs_reset 0 {cphase}
cphase_out_reset out_reset 0 {cphase}
cphase_transfer transfer 0 {cphase}
cphase_own_input own_input 0 {cphase}
cphase_latch latch 0 {cphase}
