.subckt fumsine_loads vdda outp outn vss

* 1.5 kohm at tt and 27 C, 25.2 um long; 5.73 um wide keeps each side's
* mismatch near 0.19 % sigma
xrp vdda outp vss sky130_fd_pr__res_high_po_5p73 l=25.2
xrn vdda outn vss sky130_fd_pr__res_high_po_5p73 l=25.2

.ends fumsine_loads
