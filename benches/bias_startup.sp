bias generator start-up from a supply ramp

vsup sup 0 pwl(0 0 1u 0 3u {vdd})
rsup sup vdd 10

xdut ibias1 ibias2 ibias3 ibias4 vocm vdd 0 bias

* ota bias inputs
vsense ibias1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ibias3 ibias3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ibias4 ibias4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmfb gates of four otas
cload vocm 0 0.2p

.control
save v(vdd) v(vocm) v(ibias1) i(vsense) i(vsup)
tran 10n 30u

let last = length(time) - 1
let vfinal = v(vdd)[last]
let v90 = 0.9 * vfinal
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran ifinal avg i(vsense) from=28u to=30u
meas tran isupply avg i(vsup) from=28u to=30u

* a current that never starts has no final value to settle to, so the whole record counts
let outside = abs(i(vsense) - ifinal) gt 0.02 * abs(ifinal)
let tout = vecmax(time * outside)
if abs(ifinal) lt 1u
  let tout = time[last]
end
let settle_us = 1e6 * (tout - t90)
if settle_us lt 0
  let settle_us = 0
end
let ibias_ua = 1e6 * ifinal
let icell_ua = 1e6 * (-isupply - 4 * ifinal)
let vocm_v = v(vocm)[last]
let vpin_v = v(ibias1)[last]
print settle_us ibias_ua icell_ua vocm_v vpin_v
.endc

.end
