.subckt clock clk_in clk clk_b vdd vss

* input buffer
xinp clk_in_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x unit into about 12 ff (the 2x inverter, and the clk output gate through the pass gate), fo2, so the 1 ns input edge is sharpened
xinn clk_in_b clk_in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* phase split
* clk takes an always-on transmission gate and clk_b an inverter of matched delay, so that both
* outputs are one inverting stage after the split and follow clk_in together at every corner
xsplitn clk_in_b vdd clk_pass vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ 1.5x the gate that matches a unit inverter, sized in simulation to follow the 2x inverter within 20 ps at tt, ss_cold and ff_hot
xsplitp clk_in_b vss clk_pass vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsplitip clk_b_pre clk_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x unit into the 6x output gate, about 8 ff (cgg from the gm/id tables), fo3
xsplitin clk_b_pre clk_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output stages
xoutp clk clk_pass vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6x unit for about 40 ff of comparator clock gates and wire, fo5, 0.23 ns from clk_in at tt
xoutn clk clk_pass vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xoutbp clk_b clk_b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xoutp, for a like load of flip-flop clocks and wire
xoutbn clk_b clk_b_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
cw_clk clk vss 10f $ wire estimate
cw_clk_b clk_b vss 10f $ wire estimate

.ends clock
