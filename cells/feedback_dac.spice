.subckt feedback_dac d d_b vrefp vrefn outp outn vdd vss

* vrefp passes through the pfet and vrefn through the nfet, because the other half of each gate
* has under 0.4 v of gate drive. the two are sized to match within about 120 ohm at every corner.

* outp to vrefp when d is high
xpos_hn vrefp d outp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ nearly off at vrefp, kept equal to the vrefn switch
xpos_hp vrefp d_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ on vrefp, about 450 ohm at tt and 640 ohm at ss_hot, lvt because pfet_01v8 has vth 0.96 v at ss_cold (gm/id tables)

* outp to vrefn when d is low
xpos_ln vrefn d_b outp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ on vrefn in triode, about 400 ohm at tt and 650 ohm at ss_hot (vth 0.67 v at ss_cold, gm/id tables)
xpos_lp vrefn d outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* outn to vrefn when d is high
xneg_ln vrefn d outn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xneg_lp vrefn d_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* outn to vrefp when d is low
xneg_hn vrefp d_b outn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xneg_hp vrefp d outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

cw_outp outp vss 5f $ wire estimate
cw_outn outn vss 5f $ wire estimate

.ends feedback_dac
