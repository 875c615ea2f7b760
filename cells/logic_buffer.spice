.subckt logic_buffer in out out_b vdd vss

* out through two inverters, out_b through an always-on transmission gate and one inverter,
* so the two edges cross together at the reset switches
xinp in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, fo4 0.19 ns (delay table, tt)
xinn in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassn in vdd in_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the unit inverter delay
xpassp in vss in_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output stages
xoutp out in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x unit, up to about 50 ff of switch gates and wire in 0.3 ns
xoutn out in_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xoutbp out_b in_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xoutp
xoutbn out_b in_pass vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_out out vss 10f $ wire estimate
cw_out_b out_b vss 10f $ wire estimate

.ends logic_buffer
