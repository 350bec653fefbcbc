half_span: free-running span of two coupled halves at both ends of the tuning range
.param vtset=1.2 bandset=0

* bias as ilfd_bias gives it: a unit diode on 100 uA, VREF at VCC/4
Vdd vcc 0 {vdd}
Iref vcc vbn 100u
XMD vbn vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vref vref 0 {vdd/4}
Vtune vtune 0 {vtset}
Vband band 0 {bandset*vdd}

* The I half takes the Q half's bases crossed and the Q half takes the I half's
* straight, with the input held at AC ground.
XI vcc 0 ci1 ci2 bi1 bi2 ei bq2 bq1 0 0 ki1 ki2 vbn vtune vref band band band band ilfd3_half
XQ vcc 0 cq1 cq2 bq1 bq2 eq bi1 bi2 0 0 kq1 kq2 vbn vtune vref band band band band ilfd3_half
XTI1 ci1 vcc bi2 ki2 transformer lp=1.87n ls=0.4675n
XTI2 ci2 vcc bi1 ki1 transformer lp=1.87n ls=0.4675n
XTQ1 cq1 vcc bq2 kq2 transformer lp=1.87n ls=0.4675n
XTQ2 cq2 vcc bq1 kq1 transformer lp=1.87n ls=0.4675n

* output followers' input capacitance
Cli1 ci1 0 12f
Cli2 ci2 0 12f
Clq1 cq1 0 12f
Clq2 cq2 0 12f

* The kick goes into the I tank alone, so the coupling and not the kick picks the sense.
Iki ci1 ci2 pwl(0 0 10p 1m 200p 1m 210p 0)

.control
save v(ci1) v(ci2) v(cq1) v(cq2)

* highest: band 0, VTUNE 1.2 V
tran 1p 15n 0 2p
let vdi = v(ci1) - v(ci2)
let vdq = v(cq1) - v(cq2)
meas tran ti1 when vdi=0 rise=1 td=9n
meas tran ti2 when vdi=0 rise=16 td=9n
meas tran tq1 when vdq=0 rise=1 td=9n
meas tran ai max vdi from=12n to=15n
let period = (ti2 - ti1) / 15
let ftop = 1 / period / 1e9
* Q lags I when phase Q - phase I lies near -90 degrees
let lag = (tq1 - ti1) / period
let lag = (lag - floor(lag)) * 360
let phasetop = -lag
if lag > 180
  let phasetop = 360 - lag
end
let errtop = abs(phasetop + 90)
let stop = ai * 1000
echo "f_top_ghz = $&ftop"
echo "phase_q_top_deg = $&phasetop"
echo "quadrature_error_top_deg = $&errtop"
echo "tank_top_mvpd = $&stop"

* lowest: band 15, VTUNE 0
alterparam vtset=0
alterparam bandset=1
reset
tran 1p 15n 0 2p
let vdi = v(ci1) - v(ci2)
let vdq = v(cq1) - v(cq2)
meas tran ti1 when vdi=0 rise=1 td=9n
meas tran ti2 when vdi=0 rise=16 td=9n
meas tran tq1 when vdq=0 rise=1 td=9n
meas tran ai max vdi from=12n to=15n
let period = (ti2 - ti1) / 15
let fbottom = 1 / period / 1e9
let lag = (tq1 - ti1) / period
let lag = (lag - floor(lag)) * 360
let phasebottom = -lag
if lag > 180
  let phasebottom = 360 - lag
end
let errbottom = abs(phasebottom + 90)
let sbottom = ai * 1000
echo "f_bottom_ghz = $&fbottom"
echo "phase_q_bottom_deg = $&phasebottom"
echo "quadrature_error_bottom_deg = $&errbottom"
echo "tank_bottom_mvpd = $&sbottom"
.endc
.end
