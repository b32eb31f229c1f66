* wwl_leak: standby power of one WWL driver, input low and WWL held at 0 by its own pull-down

Xdriver WWL_IN WWL VDD VSS wwl_driver
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vin WWL_IN 0 0

.control
op
let power = -1e12 * (v(vdd) * i(vvdd) + v(wwl_in) * i(vin))
let level = 1000 * v(wwl)
echo "wwl_driver_pw = $&power"
echo "wwl_standby_mv = $&level"
.endc
.end
