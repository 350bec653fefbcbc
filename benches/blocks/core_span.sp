core_span: free-running frequency at both ends of the tuning range, core with its transformers
.param vtop=1.2 vbottom=0

* bias as ilfd_bias gives it: a unit diode on 100 uA, VREF at VCC/4
Vdd vcc 0 {vdd}
Iref vcc vbn 100u
XMD vbn vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vref vref 0 {vdd/4}
Vinj inj 0 {vdd-0.83}
Vlow low 0 0
Vhigh high 0 {vdd}

* highest: band 0, VTUNE 1.2 V
Vtop vtop 0 {vtop}
XTOP vcc 0 c1t c2t b1t b2t et inj vbn vtop vref low low low low ilfd_core
XT1T c1t vcc b2t vcc transformer
XT2T c2t vcc b1t vcc transformer
Clt1 c1t 0 12f
Clt2 c2t 0 12f
Ikt c1t c2t pwl(0 0 10p 1m 200p 1m 210p 0)

* lowest: band 15, VTUNE 0
Vbottom vbottom 0 {vbottom}
XBOT vcc 0 c1b c2b b1b b2b eb inj vbn vbottom vref high high high high ilfd_core
XT1B c1b vcc b2b vcc transformer
XT2B c2b vcc b1b vcc transformer
Clb1 c1b 0 12f
Clb2 c2b 0 12f
Ikb c1b c2b pwl(0 0 10p 1m 200p 1m 210p 0)

.control
save v(c1t) v(c2t) v(c1b) v(c2b)
tran 1p 12n 0 2p
let vdt = v(c1t) - v(c2t)
let vdb = v(c1b) - v(c2b)
meas tran t1t when vdt=0 rise=30
meas tran t2t when vdt=0 rise=50
meas tran t1b when vdb=0 rise=30
meas tran t2b when vdb=0 rise=50
meas tran at max vdt from=10n to=12n
meas tran ab max vdb from=10n to=12n
let ftop = 20 / (t2t - t1t) / 1e9
let fbottom = 20 / (t2b - t1b) / 1e9
let stop = at * 1000
let sbottom = ab * 1000
echo "f_top_ghz = $&ftop"
echo "f_bottom_ghz = $&fbottom"
echo "tank_top_mvpd = $&stop"
echo "tank_bottom_mvpd = $&sbottom"
.endc
.end
