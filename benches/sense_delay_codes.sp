sense_delay_codes: sense-enable delay at each trim code, from the read phase to sae_raw
.include $ROOT/circuits/gates.spice

vva va 0 {vdd}
vvm vmax 0 {vmax}

* read phase as in control, from a source with 100 ps edges
vrdb rdb 0 pulse({vdd} 0 1n 100p 100p 10n 20n)
xrdi rdb rd va 0 inv_x8
* the 16 row gates and the wire that rd drives besides the sense delay and the sae gate
crd rd 0 55f

* static trim pins, one transient a code
.param bit0=0 bit1=0 bit2=0
vc0 code0_s 0 {bit0*vdd}
rc0 code0_s code0 1k
vc1 code1_s 0 {bit1*vdd}
rc1 code1_s code1 1k
vc2 code2_s 0 {bit2*vdd}
rc2 code2_s code2 1k

xdelay rd code0 code1 code2 sae_raw va vmax 0 sense_delay

* sae gate as in control, sae loaded with 16 sense latches and the wire across the array
xsan sae_raw rd saeb va 0 nand2_skew
xsai saeb sae va 0 inv_skew
csae sae 0 180f

.save v(va) v(rd) v(sae_raw)
.control
let delay = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  tran 10p 5n 0 50p
  let half = 0.5 * v(va)[0]
  meas tran t_rd when v(rd)=$&half rise=1
  meas tran t_sae when v(sae_raw)=$&half rise=1
  let this_delay = 1e9 * (t_sae - t_rd)
  set delay_text = "$&this_delay"
  setplot const
  let delay[$code] = $delay_text
end

let delay_code0_ns = delay[0]
let delay_code1_ns = delay[1]
let delay_code2_ns = delay[2]
let delay_code3_ns = delay[3]
let delay_code4_ns = delay[4]
let delay_code5_ns = delay[5]
let delay_code6_ns = delay[6]
let delay_code7_ns = delay[7]
let step = delay[1,7] - delay[0,6]
let step_min_ns = vecmin(step)
let step_max_ns = vecmax(step)
print delay_code0_ns delay_code1_ns delay_code2_ns delay_code3_ns
print delay_code4_ns delay_code5_ns delay_code6_ns delay_code7_ns
print step_min_ns step_max_ns
.endc
.end
