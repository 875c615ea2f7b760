* ota gain and unity-gain frequency in the first integrator

* supplies, bias and references
vdd vdd 0 {vdd}
vss vss 0 0
xbias ibias1 ibias2 ibias3 ibias4 vocm vdd vss bias
vreset reset_source 0 0
rreset reset_source reset 1k
vreset_b reset_b_source 0 {vdd}
rreset_b reset_b_source reset_b 1k

* dac held in one state
* the inputs carry the same dc level as the dac, so that x - d = 0 and the integrators stay centred
vdac_p dac_p_source 0 {vdd/2+0.5}
vdac_n dac_n_source 0 {vdd/2-0.5}
rdac_ip dac_p_source dac_i_p 300
rdac_in dac_n_source dac_i_n 300
rdac_qp dac_p_source dac_q_p 300
rdac_qn dac_n_source dac_q_n 300

* differential drive of the i input
vin_ip in_ip 0 {vdd/2+0.5} ac 0.5
vin_in in_in 0 {vdd/2-0.5} ac 0.5 180
rin_ip in_ip vin_i_p 300
rin_in in_in vin_i_n 300
vin_qp in_qp 0 {vdd/2+0.5}
vin_qn in_qn 0 {vdd/2-0.5}
rin_qp in_qp vin_q_p 300
rin_qn in_qn vin_q_n 300

* first integrator loaded by the second
xint1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b reset reset_b
+ vss vss vdd vdd vss vdd vdd vss vss vdd vocm ibias1 ibias2 vdd vss integrator1
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b
+ vss vss vdd vdd vss vdd vdd vss vss vdd vocm ibias3 ibias4 vdd vss integrator2

.control
save v(y1_i_p) v(y1_i_n) v(vg_i_p) v(vg_i_n)
ac dec 40 10 1g
let gain = (v(y1_i_p)-v(y1_i_n))/(v(vg_i_p)-v(vg_i_n))
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=100
meas ac ugf_hz when gain_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
print dc_gain_db ugf_mhz
.endc
.end
