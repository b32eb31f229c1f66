* sense_trip: switching point of sense_inverter, DOUT equal to RBL

Xsense RBL DOUT VDD VSS sense_inverter
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vrbl RBL 0 0

.control
let rail = 0
op
let rail = v(vdd)
dc Vrbl 0 $&rail 1m
meas dc trip when v(dout)=v(rbl)
echo "trip_v = $&trip"
.endc
.end
