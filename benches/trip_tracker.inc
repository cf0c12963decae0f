* trip-point tracker

.subckt trip_tracker out gate track vss
+ level=1.8 first=100n period=50n searches=14 dithers=4 first_step=16m ratio=0.6 tick=6.25n

* update slots
* Update j falls in the tick 0 that starts at first + j*period. The slots open
* only around those ticks, and the window closes after the last update.
vslot slot vss pulse(0 1 {first-10n} 1n 1n 20n {period})
vwindow window vss pulse(0 1 {first-10n} 1n 1n {(searches+dithers-1)*period+20n} 1)

* step size
* The step shrinks by ratio for the search, then stays at its last value so the
* tracker dithers across the trip point. A ratio above one half leaves margin for
* a decision lost to the input settling after a large step.
bstep step vss v = first_step*pow(ratio, min(floor((time - first)/period + 0.5), searches - 1))

* integrate
* The current flows while the gate (cs_reset) is high, while out still holds the
* previous decision. It moves the tracker down when out is high.
btrack vss track i = v(window)*v(slot)*(v(gate)/level)*v(step)/tick*(1 - 2*u(v(out) - level/2))
ctrack track vss 1
rtrack track vss 1e12
.ends trip_tracker
