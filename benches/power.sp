Filter supply power
.include ../design/smidge.sp

* default trim code 8, mixer idle at 0.9 V through 1 kOhm per side
XDUT vdd 0 inp inn outp outn 0 0 0 vdd smidge
vdd vdd 0 {vdd}
vcm cm 0 0.9
rmp cm inp 1k
rmn cm inn 1k

.control
set num_threads=1
tran 10n 20u
meas tran isupply avg i(vdd) from=10u to=20u
meas tran vsupply avg v(vdd) from=10u to=20u
let supply_mw = -isupply*vsupply*1000
echo "supply_mw = $&supply_mw"
.endc
.end
