Filter step response
.include ../design/smidge.sp

* default trim code 8, mixer idle at 0.9 V through 1 kOhm per side
XDUT vdd 0 inp inn outp outn 0 0 0 vdd smidge
vdd vdd 0 {vdd}
vcm cm 0 0.9
rmp cm inp 1k
rmn cm inn 1k

* differential step at 5 us, common-mode step at 25 us, 1 uA with 10 ns edges
iip 0 xdut.gp pwl(0 0 5u 0 5.01u 1u 25u 1u 25.01u 2u)
iin 0 xdut.gn pwl(0 0 5u 0 5.01u -1u 25u -1u 25.01u 0)

.control
set num_threads=1
tran 5n 45u
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2

* differential step
meas tran d0 avg vd from=4u to=5u
let dd = abs(vd - d0)
meas tran dpeak max dd from=5u to=15u
meas tran dleft pp vd from=15u to=17u

* common-mode step
meas tran c0 avg vc from=24u to=25u
let cd = abs(vc - c0)
meas tran cpeak max cd from=25u to=35u
meas tran cleft pp vc from=35u to=37u

let differential_pct = 100*dleft/dpeak
let common_pct = 100*cleft/cpeak
let residual_pct = differential_pct
if common_pct > differential_pct
  let residual_pct = common_pct
end
echo "differential_pct = $&differential_pct"
echo "common_pct = $&common_pct"
echo "residual_pct = $&residual_pct"
.endc
.end
