* bias: start-up from VDD rising, and each output's current into 0.2, 1.0, 3.3 and 3.6 V
* VDD rises from 0 in 10 us through 1 ohm (100 nF bench decoupling); the host's 100 nA rises with it (a source at VDD,
* 100 Mohm in parallel). Each output IBk sinks from its own voltage source (ammeter), which
* stands at 1.0 V until 400 us, then 3.3 V until 700 us, 3.6 V until 900 us, 0.2 V to the end.
* Start-up: time from VDD reaching 90 % to the slowest output within 1 % of its 1.0 V value.
vdd vdd_s 0 PWL(0 0 10u {vdd})
rvdd vdd_s vdd 1
cvdd vdd 0 100n
vm_dd vdd vdd_b 0
ibias vdd ibias PWL(0 0 10u 100n)
rbias vdd ibias 100meg
xb ibias ib1 ib2 ib3 ib4 ib5 ib6 vdd_b 0 bias
vout vo 0 PWL(0 1.0 400u 1.0 401u 3.3 700u 3.3 701u 3.6 900u 3.6 901u 0.2)
vo1 vo ib1 0
vo2 vo ib2 0
vo3 vo ib3 0
vo4 vo ib4 0
vo5 vo ib5 0
vo6 vo ib6 0
.control
save v(vdd) v(ibias) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vm_dd)
tran 100n 1.1m 0 2u
meas tran vddv find v(vdd) at=300u
let v90 = 0.9*vddv
meas tran t_vdd90 when v(vdd)=$&v90 rise=1
meas tran vibias_v find v(ibias) at=390u
let k = 1
let tslow = 0
let ib_min_na = 1e6
let ib_max_na = 0
while k < 7
  let i10 = -1
  let i33 = -1
  let i36 = -1
  let i02 = -1
  meas tran i10 find i(vo$&k) at=390u
  meas tran i33 find i(vo$&k) at=690u
  meas tran i36 find i(vo$&k) at=890u
  meas tran i02 find i(vo$&k) at=1090u
  let lo = 0.99*i10
  let hi = 1.01*i10
  let tin = -1
  meas tran tin when i(vo$&k)=$&lo rise=1
  if tin > tslow
    let tslow = tin
  end
  let a = i10*1e9
  let b = i33*1e9
  let c = i36*1e9
  let d = i02*1e9
  let lo4 = 0.5 * (0.5 * (a + b - abs(a - b)) + 0.5 * (c + d - abs(c - d)) - abs(0.5 * (a + b - abs(a - b)) - 0.5 * (c + d - abs(c - d))))
  let hi4 = 0.5 * (0.5 * (a + b + abs(a - b)) + 0.5 * (c + d + abs(c - d)) + abs(0.5 * (a + b + abs(a - b)) - 0.5 * (c + d + abs(c - d))))
  let ib_min_na = 0.5 * (ib_min_na + lo4 - abs(ib_min_na - lo4))
  let ib_max_na = 0.5 * (ib_max_na + hi4 + abs(ib_max_na - hi4))
  echo "ib{$&k}_1v0_na = $&a"
  echo "ib{$&k}_3v3_na = $&b"
  echo "ib{$&k}_3v6_na = $&c"
  echo "ib{$&k}_0v2_na = $&d"
  let k = k + 1
end
let tstart = (tslow - t_vdd90)*1e6
echo "startup_us = $&tstart"
echo "ib_min_na = $&ib_min_na"
echo "ib_max_na = $&ib_max_na"
meas tran idd_avg avg i(vm_dd) from=100u to=390u
let idd = idd_avg*1e9
echo "idd_na = $&idd"
echo "vibias_v = $&vibias_v"
.endc
.end
