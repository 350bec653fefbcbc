split_quadrature: quadrature error of ilfd3_split at 3f0, each output on a half's cold end

.param cold_cap=1p cold_res=500
.include cold_ends.inc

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
