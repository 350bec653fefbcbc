s11: input match of the whole variant from a 50 ohm port
.include ../../spice/ilfd3_top.spice
.include fixture.inc
.param fin=10.05e9 pin=0 rfon=0 rfac=1 vtune=0.6 band=8 kick=0 tkick=0 vstart=1 tramp=1n

.control
save v(rfin)
ac lin 101 9.5g 10.5g
let s11 = 2 * v(rfin) - 1
let s11db = db(s11)
meas ac s11max max s11db from=9.5e9 to=10.5e9
echo "s11_max_db = $&s11max"
.endc
.end
