* Bench sources at fixed supplies, and the whole circuit with its loads,
* for the whole-circuit decks. A deck sets iref_value and mode_value and
* drives clksrc.

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vload loadrail 0 {vccd}

* Reference current and level, off vdda and vccd so that the supply
* current is the IP's alone. The 100 Mohm of iref returns near the pin's
* level, so the pin takes iref_value within 0.02 % at every corner.
vrtn irefrtn 0 0.85
iiref irefrtn irefpin {iref_value}
rref irefrtn irefpin 100meg
vpin irefpin iref 0
.save i(vpin)
vvref vrefsrc 0 {vdd-0.2013}
rvref vrefsrc vref 1k

* clock through 50 ohm, enable at 20 ns
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 20n 0 20.1n {vccd})
ren ensrc en 50

* mode through 50 ohm, steady from time zero: 0 the fundamental, 1 the fifth
* harmonic
vmode modesrc 0 {vccd * mode_value}
rmode modesrc mode 50

.include pins.spice
