split_quadrature: quadrature error of ilfd3_split at 3f0, each output on a half's cold end

* MIM side from 1.5 fF/um2 and 40 aF/um of edge, rppd length from 260 ohm/sq and 70 ohm
* of heads, both at typical
.param cold_cap=1p cold_res=500
.param cold_side={1e-6*(sqrt(0.0256 + 6e15*cold_cap) - 0.16)/3}
.param cold_length={(cold_res - 140)*0.506e-6/260}

* One side of a half's pair under base injection, as in the split bench
.subckt base_side VCC INJ COLD HOT EMIT
XCcold INJ COLD cap_cmim w={cold_side} l={cold_side} $ the half's 1 pF
XRcold VCC COLD 0 rppd w=0.5u l={cold_length} $ the half's 500 ohm
Xtr VCC VCC HOT COLD transformer lp=1.87n ls=0.4675n $ the half's winding pair
XQa VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1A of the half
XQb VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1B
XWcold COLD 0 cparasitic c=5f $ estimated cold-end wire
XWhot HOT 0 cparasitic c=6f $ the half's base wire
.ends base_side

.subckt base_half VCC INJP INJN COLDP COLDN HOTP HOTN
Xp VCC INJP COLDP HOTP emit base_side
Xn VCC INJN COLDN HOTN emit base_side
Itail emit 0 2m $ the half's core tail
XWemit emit 0 cparasitic c=10f $ estimated emitter wire
.ends base_half

Vdd vdd 0 {vdd}

* split driven in antiphase from ideal sources
Vap ap 0 dc 0 ac 1
Van an 0 dc 0 ac -1
Xsplit 0 ap an ip in qp qn ilfd3_split
Xi vdd ip in cip cin hip hin base_half
Xq vdd qp qn cqp cqn hqp hqn base_half

.control
save ip in qp qn
ac lin 3 9.8g 10.3g
let i_diff = v(ip) - v(in)
let q_diff = v(qp) - v(qn)
let quad_err = abs(180/pi*ph(q_diff/i_diff) - 90)
let ratio_db = db(q_diff/i_diff)
let quad_err_9g80 = quad_err[0]
let quad_err_10g05 = quad_err[1]
let quad_err_10g30 = quad_err[2]
let quad_err_max = vecmax(quad_err)
let ratio_9g80 = ratio_db[0]
let ratio_10g05 = ratio_db[1]
let ratio_10g30 = ratio_db[2]
echo "quad_err_9g80_deg = $&quad_err_9g80"
echo "quad_err_10g05_deg = $&quad_err_10g05"
echo "quad_err_10g30_deg = $&quad_err_10g30"
echo "quad_err_deg = $&quad_err_max"
echo "iq_ratio_9g80_db = $&ratio_9g80"
echo "iq_ratio_10g05_db = $&ratio_10g05"
echo "iq_ratio_10g30_db = $&ratio_10g30"
.endc
.end
