* amplifier gain in the drawn first integrator, loaded by the second integrator's input network

* supplies, references and bias currents
vdd vdd 0 {vdd}
vss vss 0 0
vocm vocm 0 {vdd/2}
ibias_i vdd ibias_i 20u
ibias_q vdd ibias_q 20u
vreset reset 0 0
vreset_b reset_b 0 {vdd}
vsplit split_off 0 0
vsplit_b split_off_b 0 {vdd}

* second integrator's outputs, held at the common mode
vy2_ip y2_i_p 0 {vdd/2}
vy2_in y2_i_n 0 {vdd/2}
vy2_qp y2_q_p 0 {vdd/2}
vy2_qn y2_q_n 0 {vdd/2}

* dac held in one state, inputs at the same levels, so that x - d = 0 and y1 stays centred
vdac_p dac_p 0 {vdd/2+0.5}
vdac_n dac_n 0 {vdd/2-0.5}
rdac_ip dac_p dac_i_p 300
rdac_in dac_n dac_i_n 300
rdac_qp dac_p dac_q_p 300
rdac_qn dac_n dac_q_n 300
vin_ip in_ip 0 {vdd/2+0.5} ac 0.5
vin_in in_in 0 {vdd/2-0.5} ac 0.5 180
rin_ip in_ip vin_i_p 300
rin_in in_in vin_i_n 300
rin_qp dac_p vin_q_p 300
rin_qn dac_n vin_q_n 300

xint1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b split_off split_off_b
+ vss vss vdd vdd vss vdd vdd vss vss vdd vocm ibias_i ibias_q vdd vss integrator1

* second integrator's input network on each y1: r2 and ck1 to its virtual ground, r_s1 to the other
* path's virtual ground, both held at the common mode. ck1 is its bank at the power-up code as one square.
xr2_ip y1_i_p vocm vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xr2_in y1_i_n vocm vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xr2_qp y1_q_p vocm vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xr2_qn y1_q_n vocm vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xrs_ip y1_i_p vocm vss sky130_fd_pr__res_high_po w=0.35 l=5318.7
xrs_in y1_i_n vocm vss sky130_fd_pr__res_high_po w=0.35 l=5318.7
xrs_qp y1_q_p vocm vss sky130_fd_pr__res_high_po w=0.35 l=5318.7
xrs_qn y1_q_n vocm vss sky130_fd_pr__res_high_po w=0.35 l=5318.7
xck1_ip y1_i_p vocm sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06
xck1_in y1_i_n vocm sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06
xck1_qp y1_q_p vocm sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06
xck1_qn y1_q_n vocm sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06

.control
save v(y1_i_p) v(y1_i_n) v(vg_i_p) v(vg_i_n)
ac dec 20 10 1g
let gain = (v(y1_i_p)-v(y1_i_n))/(v(vg_i_p)-v(vg_i_n))
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=100
meas ac ugf_hz when gain_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
print dc_gain_db ugf_mhz
.endc
.end
