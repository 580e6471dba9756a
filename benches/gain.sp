* THABU gain: open-loop DC gain at 0.35 V out, DC servo
.include cells/thabu.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vboost boost 0 {vdd}
Iref iref 0 1u
Vinp inp 0 dc 0.35 ac 1
Xdut vdd 0 inp inn out iref en fast boost thabu

* servo: closes the loop at DC only
Rservo out inn 1e9
Cservo inn 0 1

.control
ac dec 1 1 10
let boost_gain = db(v(out)/(v(inp)-v(inn)))
meas ac boost_db_at find boost_gain at=1
echo "boost_db = $&boost_db_at"

alter Vboost dc=0
ac dec 1 1 10
let fast_gain = db(v(out)/(v(inp)-v(inn)))
meas ac fast_db_at find fast_gain at=1
echo "fast_db = $&fast_db_at"

alter Vfast dc=0
ac dec 1 1 10
let low_gain = db(v(out)/(v(inp)-v(inn)))
meas ac low_db_at find low_gain at=1
echo "low_db = $&low_db_at"
.endc
.end
