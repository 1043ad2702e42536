sense_delay_codes: sense-enable delay against trim code

vva va 0 {vdd}
vvm vmax 0 {vmax}
vstart start_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)

* one delay line a code, each fed through its own 1 kohm; trim pins are static
.subckt code_line start_s code0 code1 code2 sae_raw va vmax
rstart start_s start 1k
xdelay start code0 code1 code2 sae_raw va vmax 0 sense_delay
* sae gate and 16 um of wire
cload sae_raw 0 5f
.ends code_line

x0 start_s 0  0  0  sae0 va vmax code_line
x1 start_s va 0  0  sae1 va vmax code_line
x2 start_s 0  va 0  sae2 va vmax code_line
x3 start_s va va 0  sae3 va vmax code_line
x4 start_s 0  0  va sae4 va vmax code_line
x5 start_s va 0  va sae5 va vmax code_line
x6 start_s 0  va va sae6 va vmax code_line
x7 start_s va va va sae7 va vmax code_line

.save v(va) v(x0.start) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7)
.tran 10p 15n 0 50p

.control
run
let half = 0.5*v(va)[0]
meas tran t_start when v(x0.start)=$&half rise=1
meas tran t_stop when v(x0.start)=$&half fall=1
meas tran t0 when v(sae0)=$&half rise=1
meas tran t1 when v(sae1)=$&half rise=1
meas tran t2 when v(sae2)=$&half rise=1
meas tran t3 when v(sae3)=$&half rise=1
meas tran t4 when v(sae4)=$&half rise=1
meas tran t5 when v(sae5)=$&half rise=1
meas tran t6 when v(sae6)=$&half rise=1
meas tran t7 when v(sae7)=$&half rise=1
meas tran tf0 when v(sae0)=$&half fall=1
meas tran tf7 when v(sae7)=$&half fall=1
let delay_code0_ns = 1e9*(t0 - t_start)
let delay_code1_ns = 1e9*(t1 - t_start)
let delay_code2_ns = 1e9*(t2 - t_start)
let delay_code3_ns = 1e9*(t3 - t_start)
let delay_code4_ns = 1e9*(t4 - t_start)
let delay_code5_ns = 1e9*(t5 - t_start)
let delay_code6_ns = 1e9*(t6 - t_start)
let delay_code7_ns = 1e9*(t7 - t_start)
let fall_code0_ns = 1e9*(tf0 - t_stop)
let fall_code7_ns = 1e9*(tf7 - t_stop)

* smallest and largest step, min(a, b) = (a + b - |a - b|)/2
let s1 = delay_code1_ns - delay_code0_ns
let s2 = delay_code2_ns - delay_code1_ns
let s3 = delay_code3_ns - delay_code2_ns
let s4 = delay_code4_ns - delay_code3_ns
let s5 = delay_code5_ns - delay_code4_ns
let s6 = delay_code6_ns - delay_code5_ns
let s7 = delay_code7_ns - delay_code6_ns
let lo = s1
let hi = s1
let lo = (lo + s2 - abs(lo - s2))/2
let hi = (hi + s2 + abs(hi - s2))/2
let lo = (lo + s3 - abs(lo - s3))/2
let hi = (hi + s3 + abs(hi - s3))/2
let lo = (lo + s4 - abs(lo - s4))/2
let hi = (hi + s4 + abs(hi - s4))/2
let lo = (lo + s5 - abs(lo - s5))/2
let hi = (hi + s5 + abs(hi - s5))/2
let lo = (lo + s6 - abs(lo - s6))/2
let hi = (hi + s6 + abs(hi - s6))/2
let lo = (lo + s7 - abs(lo - s7))/2
let hi = (hi + s7 + abs(hi - s7))/2
let step_min_ns = lo
let step_max_ns = hi
let step_mean_ns = (delay_code7_ns - delay_code0_ns)/7

print delay_code0_ns delay_code1_ns delay_code2_ns delay_code3_ns
print delay_code4_ns delay_code5_ns delay_code6_ns delay_code7_ns
print step_min_ns step_max_ns step_mean_ns fall_code0_ns fall_code7_ns
.endc
.end
