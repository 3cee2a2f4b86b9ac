.subckt fumsine_top vdda vccd vss clk en mode iref vref outp outn done sat trim5 trim4 trim3 trim2 trim1 trim0

* input clock gate
* With en low nothing of the IP is clocked. The gate opens on the first low
* phase after en rises, so the logic's reset release sees whole clocks, and a
* short first pulse from en moving at a clock edge reaches only flops that
* are still held in reset.
xclkgate clk en vss vss vccd vccd clkg sky130_fd_sc_hd__dlclkp_1 $ two clock pins, about 5 fF

xdrive clkg run fifth p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd vss fumsine_drive
xcal clkg en cmp mode trim5 trim4 trim3 trim2 trim1 trim0 half bias_on run fifth sample strobe done sat vccd vss fumsine_cal
xbias vdda vss iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
xarray vdda vss ix vcn vcp outp outn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fumsine_array
xloads vdda outp outn vss fumsine_loads
xcomp vdda vss outn vref sample strobe cmp fumsine_comp

* wire load estimates between blocks: gate drives run from the drive
* block to the switch row, outputs from the switch row to the loads and
* the pins
cw_clkg clkg vss 15f
cw_p0 p0 vss 10f
cw_p1 p1 vss 10f
cw_p2 p2 vss 10f
cw_p3 p3 vss 10f
cw_p4 p4 vss 10f
cw_p5 p5 vss 10f
cw_p6 p6 vss 10f
cw_p7 p7 vss 10f
cw_n0 n0 vss 10f
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_n3 n3 vss 10f
cw_n4 n4 vss 10f
cw_n5 n5 vss 10f
cw_n6 n6 vss 10f
cw_n7 n7 vss 10f
cw_outp outp vss 100f
cw_outn outn vss 100f
cw_ix ix vss 20f
cw_vcn vcn vss 20f
cw_vcp vcp vss 20f
cw_trim5 trim5 vss 10f
cw_trim4 trim4 vss 10f
cw_trim3 trim3 vss 10f
cw_trim2 trim2 vss 10f
cw_trim1 trim1 vss 10f
cw_trim0 trim0 vss 10f
cw_half half vss 10f
cw_bias_on bias_on vss 10f
cw_run run vss 10f
cw_fifth fifth vss 10f
cw_sample sample vss 10f
cw_strobe strobe vss 10f
cw_cmp cmp vss 10f

.ends fumsine_top
