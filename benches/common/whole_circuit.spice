* The whole circuit with its bench sources and loads, included by the
* whole-circuit decks. A deck sets iref_value and drives clksrc.

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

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

xtop vdda vccd 0 clk en iref vref outp outn done sat trim5 trim4 trim3 trim2 trim1 trim0 fumsine_top

* 1 pF a side, logic inputs on the status pins
cloadp outp 0 1p
cloadn outn 0 1p
xpdone done 0 0 vccd vccd done_in sky130_fd_sc_hd__buf_1
xpsat sat 0 0 vccd vccd sat_in sky130_fd_sc_hd__buf_1
xpt5 trim5 0 0 vccd vccd trim5_in sky130_fd_sc_hd__buf_1
xpt4 trim4 0 0 vccd vccd trim4_in sky130_fd_sc_hd__buf_1
xpt3 trim3 0 0 vccd vccd trim3_in sky130_fd_sc_hd__buf_1
xpt2 trim2 0 0 vccd vccd trim2_in sky130_fd_sc_hd__buf_1
xpt1 trim1 0 0 vccd vccd trim1_in sky130_fd_sc_hd__buf_1
xpt0 trim0 0 0 vccd vccd trim0_in sky130_fd_sc_hd__buf_1
