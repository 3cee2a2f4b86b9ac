* The whole circuit and the loads on its pins, for every whole-circuit
* deck.

xtop vdda vccd 0 clk en mode iref vref outp outn done sat trim5 trim4 trim3 trim2 trim1 trim0 fumsine_top

* 1 pF a side, logic inputs on the status pins on a rail of their own, so
* that the supply currents are the IP's alone
cloadp outp 0 1p
cloadn outn 0 1p
xpdone done 0 0 loadrail loadrail done_in sky130_fd_sc_hd__buf_1
xpsat sat 0 0 loadrail loadrail sat_in sky130_fd_sc_hd__buf_1
xpt5 trim5 0 0 loadrail loadrail trim5_in sky130_fd_sc_hd__buf_1
xpt4 trim4 0 0 loadrail loadrail trim4_in sky130_fd_sc_hd__buf_1
xpt3 trim3 0 0 loadrail loadrail trim3_in sky130_fd_sc_hd__buf_1
xpt2 trim2 0 0 loadrail loadrail trim2_in sky130_fd_sc_hd__buf_1
xpt1 trim1 0 0 loadrail loadrail trim1_in sky130_fd_sc_hd__buf_1
xpt0 trim0 0 0 loadrail loadrail trim0_in sky130_fd_sc_hd__buf_1
