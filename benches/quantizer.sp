quantizer, retiming clock and feedback dac, both paths

* supplies and references
vdd vdd 0 {vdd}
vdd_quant vdd_quant 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vrefp_source vrefp_source 0 {vdd/2+0.5}
vrefn_source vrefn_source 0 {vdd/2-0.5}
rrefp vrefp_source vrefp 50
rrefn vrefn_source vrefn 50
vmid mid 0 {vdd/2}

* 13 mhz clock, first rising edge at 10.5 ns
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 37.46n 76.92n)
rclk clk_source clk_in 50
xclock clk_in clk clk_late vdd_clock 0 clock

* comparator inputs
* the differential input steps half a period before each edge, through -300, +1, -1, +300,
* -300, +1, -1, +300, -300, -300, -300 and +300 mv at edges 1 to 12. q gets the opposite sign.
vhigh high 0 pwl(0n {vdd/2-0.15} 48.46n {vdd/2-0.15} 49.46n {vdd/2+0.0005} 125.38n {vdd/2+0.0005} 126.38n {vdd/2-0.0005} 202.3n {vdd/2-0.0005} 203.3n {vdd/2+0.15} 279.22n {vdd/2+0.15} 280.22n {vdd/2-0.15} 356.14n {vdd/2-0.15} 357.14n {vdd/2+0.0005} 433.06n {vdd/2+0.0005} 434.06n {vdd/2-0.0005} 509.98n {vdd/2-0.0005} 510.98n {vdd/2+0.15} 586.9n {vdd/2+0.15} 587.9n {vdd/2-0.15} 663.82n {vdd/2-0.15} 664.82n {vdd/2-0.15} 740.74n {vdd/2-0.15} 741.74n {vdd/2-0.15} 817.66n {vdd/2-0.15} 818.66n {vdd/2+0.15})
vlow low 0 pwl(0n {vdd/2+0.15} 48.46n {vdd/2+0.15} 49.46n {vdd/2-0.0005} 125.38n {vdd/2-0.0005} 126.38n {vdd/2+0.0005} 202.3n {vdd/2+0.0005} 203.3n {vdd/2-0.15} 279.22n {vdd/2-0.15} 280.22n {vdd/2+0.15} 356.14n {vdd/2+0.15} 357.14n {vdd/2-0.0005} 433.06n {vdd/2-0.0005} 434.06n {vdd/2+0.0005} 509.98n {vdd/2+0.0005} 510.98n {vdd/2-0.15} 586.9n {vdd/2-0.15} 587.9n {vdd/2+0.15} 663.82n {vdd/2+0.15} 664.82n {vdd/2+0.15} 740.74n {vdd/2+0.15} 741.74n {vdd/2+0.15} 817.66n {vdd/2+0.15} 818.66n {vdd/2-0.15})
rinp_i high inp_i_source 10k
vsense_inp_i inp_i_source inp_i 0
rinn_i low inn_i_source 10k
vsense_inn_i inn_i_source inn_i 0
rinp_q low inp_q 10k
rinn_q high inn_q 10k

* test controls, 3 ns after the clock edge as from the test logic
* test_sel is high for edges 8 to 10, with test_bit 0, 1, 0 against decisions 1, 0, 0.
vsel sel_source 0 pwl(0 0 551.44n 0 552.44n {vdd} 782.2n {vdd} 783.2n 0)
rsel sel_source test_sel 1k
vbit bit_source 0 pwl(0 0 628.36n 0 629.36n {vdd} 705.28n {vdd} 706.28n 0)
rbit bit_source test_bit 1k

* quantizers and dacs
xquant_i inp_i inn_i clk clk_late test_bit test_sel dout_i d_i d_b_i vdd_quant 0 quantizer
xquant_q inp_q inn_q clk clk_late test_bit test_sel dout_q d_q d_b_q vdd_quant 0 quantizer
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
save v(clk) v(clk_late) v(xquant_i.latch_q) v(xquant_q.latch_q) v(dout_i) v(dout_q) v(d_i) v(d_q)
save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(vrefp) v(vrefn) v(vdd_quant) v(d_b_i) v(d_b_q)
save v(high) v(low) v(test_sel) v(test_bit) v(inp_i) v(inn_i)
save i(vsense_inp_i) i(vsense_inn_i) i(vsense_outp_i) i(vsense_outn_i) i(vdd_quant) i(vdd_clock)
tran 20p 900n

let half = mean(v(vdd_quant))/2
let period = 76.92e-9

* the larger of a and b is taken as (a + b + abs(a - b))/2, because let has no max

* clock edges
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let found = -1
  meas tran found when v(clk)=$&half rise=$k > /dev/null
  let edge$k = found
end
let found = -1
meas tran found when v(clk_late)=$&half rise=2 > /dev/null
let clk_late_delay_ns = (found - edge2)*1e9
echo "clk_late_delay_ns = $&clk_late_delay_ns"

* resolution of 1 mv at edges 2 and 3
let found = -1
meas tran found when v(xquant_i.latch_q)=$&half cross=1 td=$&edge2 > /dev/null
let resolve_rise = found - edge2
let found = -1
meas tran found when v(xquant_i.latch_q)=$&half cross=1 td=$&edge3 > /dev/null
let resolve_fall = found - edge3
let resolve_ns = (resolve_rise + resolve_fall + abs(resolve_rise - resolve_fall))/2*1e9
echo "resolve_ns = $&resolve_ns"

* excess loop delay at edges 2 to 7, 1 mv and 300 mv decisions
foreach k 2 3 4 5 6 7
  let now = edge$k
  let found = -1
  meas tran found when v(outp_i)=$&half cross=1 td=$&now > /dev/null
  let eld_i$k = found - now
  let found = -1
  meas tran found when v(outp_q)=$&half cross=1 td=$&now > /dev/null
  let eld_q$k = found - now
end
let eld_high = eld_i2
let eld_low = eld_i2
foreach name eld_i3 eld_i4 eld_i5 eld_i6 eld_i7 eld_q2 eld_q3 eld_q4 eld_q5 eld_q6 eld_q7
  let eld_high = (eld_high + $name + abs(eld_high - $name))/2
  let eld_low = (eld_low + $name - abs(eld_low - $name))/2
end
let eld_ts = eld_high/period
let eld_min_ts = eld_low/period
let eld_max_ns = eld_high*1e9
let eld_min_ns = eld_low*1e9
let eld_decision_ps = (abs(eld_i2 - eld_i4) + abs(eld_i3 - eld_i5) + abs(abs(eld_i2 - eld_i4) - abs(eld_i3 - eld_i5)))/2*1e12
echo "eld_ts = $&eld_ts"
echo "eld_min_ts = $&eld_min_ts"
echo "eld_max_ns = $&eld_max_ns"
echo "eld_min_ns = $&eld_min_ns"
echo "eld_decision_ps = $&eld_decision_ps"

* switch resistance late in cycles 4 (d high) and 5 (d low)
foreach k 4 5
  let at = edge$k + 0.9*period
  meas tran vp find v(vrefp) at=$&at > /dev/null
  meas tran vn find v(vrefn) at=$&at > /dev/null
  meas tran op find v(outp_i) at=$&at > /dev/null
  meas tran on find v(outn_i) at=$&at > /dev/null
  meas tran ip find i(vsense_outp_i) at=$&at > /dev/null
  meas tran in find i(vsense_outn_i) at=$&at > /dev/null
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
let from = edge2 - 1e-9
let to = edge2 + 30e-9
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
meas tran quant_current avg i(vdd_quant) from=$&edge2 to=$&edge8 > /dev/null
meas tran clock_current avg i(vdd_clock) from=$&edge2 to=$&edge8 > /dev/null
let quantizer_current_ua = -quant_current/2*1e6
let clock_current_ua = -clock_current*1e6
echo "quantizer_current_ua = $&quantizer_current_ua"
echo "clock_current_ua = $&clock_current_ua"

* decisions against the stimulus, 40 ns after edges 2 to 12
let decisions_ok = 1
let stimulus = v(high) - v(low)
foreach k 2 3 4 5 6 7 8 9 10 11 12
  let before = edge$k - 2e-9
  let after = edge$k + 40e-9
  meas tran input find stimulus at=$&before > /dev/null
  meas tran sel find v(test_sel) at=$&after > /dev/null
  meas tran bit find v(test_bit) at=$&after > /dev/null
  meas tran dout_i_now find v(dout_i) at=$&after > /dev/null
  meas tran dout_q_now find v(dout_q) at=$&after > /dev/null
  meas tran d_i_now find v(d_i) at=$&after > /dev/null
  meas tran d_q_now find v(d_q) at=$&after > /dev/null
  meas tran d_b_i_now find v(d_b_i) at=$&after > /dev/null
  meas tran d_b_q_now find v(d_b_q) at=$&after > /dev/null
  let want_i = input gt 0
  let want_q = input lt 0
  let test = (sel gt half)*(bit gt half)
  let loop = 1 - (sel gt half)
  let good = ((dout_i_now gt half) eq want_i) * ((dout_q_now gt half) eq want_q)
  let good = good * ((d_i_now gt half) eq (test + loop*want_i)) * ((d_q_now gt half) eq (test + loop*want_q))
  let good = good * ((d_b_i_now lt half) eq (d_i_now gt half)) * ((d_b_q_now lt half) eq (d_q_now gt half))
  let decisions_ok = decisions_ok * good
end
echo "decisions_ok = $&decisions_ok"
.endc

.end
