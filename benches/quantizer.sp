quantizer, clock and feedback dac, both paths

* supplies and references
vdd vdd 0 {vdd}
vdd_quant vdd_quant 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vrefp_source vrefp_source 0 {vdd/2+0.5}
vrefn_source vrefn_source 0 {vdd/2-0.5}
rrefp vrefp_source vrefp 50
rrefn vrefn_source vrefn 50
vmid mid 0 {vdd/2}

* 13 mhz clock at 50 % duty, first rising edge at 10.5 ns
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 37.46n 76.92n)
rclk clk_source clk_in 50
xclock clk_in clk clk_b vdd_clock 0 clock

* top-level wire estimates
cw_clk clk 0 20f
cw_clk_b clk_b 0 15f

* comparator inputs
* the differential input steps half a period before each edge, through -300, +1, -1, +300,
* -300, +1, -1, +300, -300, -300, -300, +300, -300, +300, -300 and +300 mv at edges 1 to 16.
* q gets the opposite sign. edges 12 to 16 alternate at 300 mv for the hold check.
vhigh high 0 pwl(0.00n {vdd/2-0.15} 48.46n {vdd/2-0.15} 49.46n {vdd/2+0.0005} 125.38n {vdd/2+0.0005} 126.38n {vdd/2-0.0005} 202.30n {vdd/2-0.0005}
+ 203.30n {vdd/2+0.15} 279.22n {vdd/2+0.15} 280.22n {vdd/2-0.15} 356.14n {vdd/2-0.15} 357.14n {vdd/2+0.0005} 433.06n {vdd/2+0.0005}
+ 434.06n {vdd/2-0.0005} 509.98n {vdd/2-0.0005} 510.98n {vdd/2+0.15} 586.90n {vdd/2+0.15} 587.90n {vdd/2-0.15} 663.82n {vdd/2-0.15}
+ 664.82n {vdd/2-0.15} 740.74n {vdd/2-0.15} 741.74n {vdd/2-0.15} 817.66n {vdd/2-0.15} 818.66n {vdd/2+0.15} 894.58n {vdd/2+0.15}
+ 895.58n {vdd/2-0.15} 971.50n {vdd/2-0.15} 972.50n {vdd/2+0.15} 1048.42n {vdd/2+0.15} 1049.42n {vdd/2-0.15} 1125.34n {vdd/2-0.15}
+ 1126.34n {vdd/2+0.15})
vlow low 0 pwl(0.00n {vdd/2+0.15} 48.46n {vdd/2+0.15} 49.46n {vdd/2-0.0005} 125.38n {vdd/2-0.0005} 126.38n {vdd/2+0.0005} 202.30n {vdd/2+0.0005}
+ 203.30n {vdd/2-0.15} 279.22n {vdd/2-0.15} 280.22n {vdd/2+0.15} 356.14n {vdd/2+0.15} 357.14n {vdd/2-0.0005} 433.06n {vdd/2-0.0005}
+ 434.06n {vdd/2+0.0005} 509.98n {vdd/2+0.0005} 510.98n {vdd/2-0.15} 586.90n {vdd/2-0.15} 587.90n {vdd/2+0.15} 663.82n {vdd/2+0.15}
+ 664.82n {vdd/2+0.15} 740.74n {vdd/2+0.15} 741.74n {vdd/2+0.15} 817.66n {vdd/2+0.15} 818.66n {vdd/2-0.15} 894.58n {vdd/2-0.15}
+ 895.58n {vdd/2+0.15} 971.50n {vdd/2+0.15} 972.50n {vdd/2-0.15} 1048.42n {vdd/2-0.15} 1049.42n {vdd/2+0.15} 1125.34n {vdd/2+0.15}
+ 1126.34n {vdd/2-0.15})
rinp_i high inp_i_source 10k
vsense_inp_i inp_i_source inp_i 0
rinn_i low inn_i_source 10k
vsense_inn_i inn_i_source inn_i 0
rinp_q low inp_q 10k
rinn_q high inn_q 10k

* test controls, 3 ns after the rising edge as from the test logic
* test_sel is high for edges 8 to 10, and the falling edges of those cycles retime test_bit 0, 1
* and 0 against decisions 1, 0 and 0.
vsel sel_source 0 pwl(0 0 551.44n 0 552.44n {vdd} 782.2n {vdd} 783.2n 0)
rsel sel_source test_sel 1k
vbit bit_source 0 pwl(0 0 628.36n 0 629.36n {vdd} 705.28n {vdd} 706.28n 0)
rbit bit_source test_bit 1k

* quantizers and dacs
xquant_i inp_i inn_i clk clk_b test_bit test_sel dout_i d_i d_b_i vdd_quant 0 quantizer
xquant_q inp_q inn_q clk clk_b test_bit test_sel dout_q d_q d_b_q vdd_quant 0 quantizer
xdac_i d_i d_b_i vrefp vrefn outp_i outn_i vdd 0 feedback_dac
xdac_q d_q d_b_q vrefp vrefn outp_q outn_q vdd 0 feedback_dac

* r_dac loads into the virtual ground
vsense_outp_i outp_i load_outp_i 0
vsense_outn_i outn_i load_outn_i 0
xrdac_outp_i load_outp_i mid 0 sky130_fd_pr__res_high_po w=0.35 l=330
xrdac_outn_i load_outn_i mid 0 sky130_fd_pr__res_high_po w=0.35 l=330
xrdac_outp_q outp_q mid 0 sky130_fd_pr__res_high_po w=0.35 l=330
xrdac_outn_q outn_q mid 0 sky130_fd_pr__res_high_po w=0.35 l=330

.control
save v(clk) v(clk_b) v(xquant_i.latch_q) v(xquant_q.latch_q) v(xquant_i.ck) v(xquant_i.ck_b)
save v(xquant_q.ck) v(xquant_q.ck_b) v(dout_i) v(dout_q) v(d_i) v(d_q) v(d_b_i) v(d_b_q)
save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(vrefp) v(vrefn) v(vdd_quant)
save v(high) v(low) v(test_sel) v(test_bit) v(inp_i) v(inn_i)
save i(vsense_inp_i) i(vsense_inn_i) i(vsense_outp_i) i(vsense_outn_i) i(vdd_quant) i(vdd_clock)

* the step is capped at 20 ps so that every edge is resolved
tran 20p 1240n

let half = mean(v(vdd_quant))/2
let period = 76.92e-9

* the larger of a and b is taken as (a + b + abs(a - b))/2, because let has no max

* clock edges
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let found = -1
  meas tran found when v(clk)=$&half rise=$k > /dev/null
  let rise$k = found
  let found = -1
  meas tran found when v(clk)=$&half fall=$k > /dev/null
  let fall$k = found
end

* clk_b against clk
* clk_b starts high, so its second falling edge is the complement of clk's second rising edge
let found = -1
meas tran found when v(clk_b)=$&half fall=2 > /dev/null
let skew_rise = abs(found - rise2)
let found = -1
meas tran found when v(clk_b)=$&half rise=2 > /dev/null
let skew_fall = abs(found - fall2)
let clock_skew_ps = (skew_rise + skew_fall + abs(skew_rise - skew_fall))/2*1e12
echo "clock_skew_ps = $&clock_skew_ps"

* resolution of 1 mv at edges 2 and 3
let found = -1
meas tran found when v(xquant_i.latch_q)=$&half cross=1 td=$&rise2 > /dev/null
let resolve_rise = found - rise2
let found = -1
meas tran found when v(xquant_i.latch_q)=$&half cross=1 td=$&rise3 > /dev/null
let resolve_fall = found - rise3
let resolve_ns = (resolve_rise + resolve_fall + abs(resolve_rise - resolve_fall))/2*1e9
echo "resolve_ns = $&resolve_ns"

* cycle by cycle, edges 2 to 16
* a cycle's levels are read at its rising edge and at 0.9 of the period, after the dac has
* switched. a dac edge is timed wherever d has changed between the two in a cycle in which
* test_sel holds, and its crossing is searched from the rising edge on, so that an edge that
* slipped through in the high phase shows as a short delay.
let stimulus = v(high) - v(low)
let points = length(time)
let after = time[1,points-1]
let d_i_level = v(d_i) gt half
let d_q_level = v(d_q) gt half
let flips = abs(d_i_level[1,points-1] - d_i_level[0,points-2]) + abs(d_q_level[1,points-1] - d_q_level[0,points-2])
let high_phase = 0*after
let whole_cycle = 0*after
let decisions_ok = 1
let eld_high = -1
let eld_low = 1
let dac_edges = 0
let dac_edge_skew = 0
let previous = -1
let hold_windows = 0
let hold_decision_min = 1
let hold_decision_max = -1
let hold_margin = 1
let hold_decisions = 0
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let now = rise$k
  let closing = fall$k
  let before = rise$k - 2e-9
  let late = rise$k + 0.9*period
  meas tran input find stimulus at=$&before > /dev/null
  meas tran sel_before find v(test_sel) at=$&before > /dev/null
  meas tran sel find v(test_sel) at=$&late > /dev/null
  meas tran bit find v(test_bit) at=$&late > /dev/null
  let steady = (sel_before gt half) eq (sel gt half)

  * decisions
  let want_i = input gt 0
  let want_q = input lt 0
  let test = (sel gt half)*(bit gt half)
  let loop = 1 - (sel gt half)
  foreach path i q
    meas tran dout_now find v(dout_$path) at=$&late > /dev/null
    meas tran d_now find v(d_$path) at=$&late > /dev/null
    meas tran d_b_now find v(d_b_$path) at=$&late > /dev/null
    meas tran d_then find v(d_$path) at=$&now > /dev/null
    let good = ((dout_now gt half) eq want_$path) * ((d_now gt half) eq (test + loop*want_$path))
    let good = good * ((d_b_now lt half) eq (d_now gt half))
    let decisions_ok = decisions_ok * good

    * dac edge delay and skew
    let eld_$path$k = -1
    let switched = steady * ((d_then gt half) ne (d_now gt half))
    if switched
      let found = -1
      meas tran found when v(d_$path)=$&half cross=1 td=$&now > /dev/null
      let at_d = found
      let found = -1
      meas tran found when v(d_b_$path)=$&half cross=1 td=$&now > /dev/null
      let at_d_b = found
      let skew = abs(at_d - at_d_b)
      let dac_edge_skew = (dac_edge_skew + skew + abs(dac_edge_skew - skew))/2
      let edge_delay = -1
      foreach node outp_$path outn_$path
        let found = -1
        meas tran found when v($node)=$&half cross=1 td=$&now > /dev/null
        let delay = found - now
        let eld_high = (eld_high + delay + abs(eld_high - delay))/2
        let eld_low = (eld_low + delay - abs(eld_low - delay))/2
        let edge_delay = (edge_delay + delay + abs(edge_delay - delay))/2
        let dac_edges = dac_edges + 1
      end
      let eld_$path$k = edge_delay
    end
  end

  * hold windows, 300 mv decisions of the other sign than the last, in the loop
  let window = (abs(input) gt 0.1) * (input*previous lt 0) * steady * loop
  if window
    let hold_windows = hold_windows + 1
    let high_phase = high_phase + (after gt now) * (after lt closing)
    let whole_cycle = whole_cycle + (after gt now) * (after lt late)
    foreach path i q
      meas tran latch_then find v(xquant_{$path}.latch_q) at=$&now > /dev/null
      meas tran latch_now find v(xquant_{$path}.latch_q) at=$&closing > /dev/null
      if (latch_then gt half) ne (latch_now gt half)
        let from = now - 1e-9
        let found = -1
        meas tran found when v(xquant_{$path}.latch_q)=$&half cross=1 td=$&now > /dev/null
        let arrival = found - now
        let found = -1
        meas tran found when v(xquant_{$path}.ck)=$&half fall=1 td=$&from > /dev/null
        let ck_closed = found - now
        let found = -1
        meas tran found when v(xquant_{$path}.ck_b)=$&half rise=1 td=$&from > /dev/null
        let ck_b_closed = found - now
        let closed = (ck_closed + ck_b_closed + abs(ck_closed - ck_b_closed))/2
        let margin = arrival - closed
        let hold_decision_min = (hold_decision_min + arrival - abs(hold_decision_min - arrival))/2
        let hold_decision_max = (hold_decision_max + arrival + abs(hold_decision_max - arrival))/2
        let hold_margin = (hold_margin + margin - abs(hold_margin - margin))/2
        let hold_decisions = hold_decisions + 1
      end
    end
  end
  let previous = input
end
echo "decisions_ok = $&decisions_ok"

* excess loop delay
* a figure that could not be measured is printed as -1, which fails its row
if dac_edges gt 0
  let eld_ts = eld_high/period
  let eld_min_ts = eld_low/period
  let eld_max_ns = eld_high*1e9
  let eld_min_ns = eld_low*1e9
  let dac_edge_skew_ps = dac_edge_skew*1e12
else
  let eld_ts = -1
  let eld_min_ts = -1
  let eld_max_ns = -1
  let eld_min_ns = -1
  let dac_edge_skew_ps = -1
end
echo "dac_edges = $&dac_edges"
echo "eld_ts = $&eld_ts"
echo "eld_min_ts = $&eld_min_ts"
echo "eld_max_ns = $&eld_max_ns"
echo "eld_min_ns = $&eld_min_ns"
echo "dac_edge_skew_ps = $&dac_edge_skew_ps"

* the same delay after 1 mv and 300 mv decisions, at edges 2 and 4 (rising) and 3 and 5 (falling)
if (eld_i2 gt 0) * (eld_i3 gt 0) * (eld_i4 gt 0) * (eld_i5 gt 0)
  let eld_decision_ps = (abs(eld_i2 - eld_i4) + abs(eld_i3 - eld_i5) + abs(abs(eld_i2 - eld_i4) - abs(eld_i3 - eld_i5)))/2*1e12
else
  let eld_decision_ps = -1
end
echo "eld_decision_ps = $&eld_decision_ps"

* hold
* d edges of both paths in the high phases of the hold windows. each window changes both
* decisions, so its whole cycle must hold at least two edges, or a count of zero is not trusted.
let hold_dac_edges = floor(mean(flips*high_phase)*(points - 1) + 0.5)
let cycle_dac_edges = floor(mean(flips*whole_cycle)*(points - 1) + 0.5)
let unchecked = (hold_windows lt 1) + (cycle_dac_edges lt 2*hold_windows)
if unchecked * (hold_dac_edges eq 0)
  let hold_dac_edges = -1
end
if (hold_windows lt 1) + (hold_decisions lt 2*hold_windows)
  let hold_decision_min_ps = -1
  let hold_decision_max_ps = -1
  let hold_margin_ps = -1
else
  let hold_decision_min_ps = hold_decision_min*1e12
  let hold_decision_max_ps = hold_decision_max*1e12
  let hold_margin_ps = hold_margin*1e12
end
echo "hold_windows = $&hold_windows"
echo "hold_dac_edges = $&hold_dac_edges"
echo "hold_decision_min_ps = $&hold_decision_min_ps"
echo "hold_decision_max_ps = $&hold_decision_max_ps"
echo "hold_margin_ps = $&hold_margin_ps"

* switch resistance late in cycles 4 (d high) and 5 (d low)
* the currents are averaged over the second half of the low phase, because trapezoidal steps
* leave the resistor's own capacitance ringing by several microamperes about the 1.2 ua it carries
foreach k 4 5
  let from = rise$k + 0.6*period
  let to = rise$k + 0.95*period
  meas tran vp avg v(vrefp) from=$&from to=$&to > /dev/null
  meas tran vn avg v(vrefn) from=$&from to=$&to > /dev/null
  meas tran op avg v(outp_i) from=$&from to=$&to > /dev/null
  meas tran on avg v(outn_i) from=$&from to=$&to > /dev/null
  meas tran ip avg i(vsense_outp_i) from=$&from to=$&to > /dev/null
  meas tran in avg i(vsense_outn_i) from=$&from to=$&to > /dev/null
  let vp$k = vp
  let vn$k = vn
  let op$k = op
  let on$k = on
  let ip$k = ip
  let in$k = in
end
let ron_high4 = (vp4 - op4)/ip4
let ron_low4 = (on4 - vn4)/(-in4)
let ron_high5 = (vp5 - on5)/in5
let ron_low5 = (op5 - vn5)/(-ip5)
let dac_ron_ohm = ron_high4
foreach name ron_low4 ron_high5 ron_low5
  let dac_ron_ohm = (dac_ron_ohm + $name + abs(dac_ron_ohm - $name))/2
end
let dac_ron_mismatch_ohm = abs(ron_high4 - ron_low4)
echo "dac_ron_ohm = $&dac_ron_ohm"
echo "dac_ron_vrefp_ohm = $&ron_high4"
echo "dac_ron_vrefn_ohm = $&ron_low4"
echo "dac_ron_mismatch_ohm = $&dac_ron_mismatch_ohm"

* kick-back charge through the 10 kohm source at the 1 mv edge
let from = rise2 - 1e-9
let to = rise2 + 30e-9
meas tran charge_p integ i(vsense_inp_i) from=$&from to=$&to > /dev/null
meas tran charge_n integ i(vsense_inn_i) from=$&from to=$&to > /dev/null
meas tran peak_p max v(inp_i) from=$&from to=$&to > /dev/null
meas tran dip_p min v(inp_i) from=$&from to=$&to > /dev/null
let kickback_inp_fc = abs(charge_p)*1e15
let kickback_inn_fc = abs(charge_n)*1e15
let kickback_mv = (peak_p - dip_p)*1e3
echo "kickback_inp_fc = $&kickback_inp_fc"
echo "kickback_inn_fc = $&kickback_inn_fc"
echo "kickback_mv = $&kickback_mv"

* supply current over six cycles of normal operation
meas tran quant_current avg i(vdd_quant) from=$&rise2 to=$&rise8 > /dev/null
meas tran clock_current avg i(vdd_clock) from=$&rise2 to=$&rise8 > /dev/null
let quantizer_current_ua = -quant_current/2*1e6
let clock_current_ua = -clock_current*1e6
echo "quantizer_current_ua = $&quantizer_current_ua"
echo "clock_current_ua = $&clock_current_ua"
.endc

.end
