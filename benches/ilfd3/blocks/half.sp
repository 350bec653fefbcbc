half: two halves in quadrature, free-running from a seeded start, input off
.param vtune=0.6 band=8 lead=1 seed=5u fseed=3.35e9 tseed=1.2n
.param b3 = {floor(band/8)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b0 = {band - 2*floor(band/2)}

* supply, reference and control pins
Vdd vcc 0 {vdd}
Iref vcc iref 100u
XBIAS vcc 0 iref vbn vref ilfd_bias
Vtune vtsrc 0 {vtune}
Rtune vtsrc vtune 1k
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}

* The I half takes the Q half's bases crossed and the Q half takes the I half's straight.
XI vcc 0 ci1 ci2 bi1 bi2 ei bq2 bq1 ipi ini vbn vtune vref band3 band2 band1 band0 ilfd3_half
XQ vcc 0 cq1 cq2 bq1 bq2 eq bi1 bi2 ipq inq vbn vtune vref band3 band2 band1 band0 ilfd3_half
XTI1 ci1 vcc bi2 vcc transformer lp=2n ls=0.5n
XTI2 ci2 vcc bi1 vcc transformer lp=2n ls=0.5n
XTQ1 cq1 vcc bq2 vcc transformer lp=2n ls=0.5n
XTQ2 cq2 vcc bq1 vcc transformer lp=2n ls=0.5n

* input off, the split's source impedance on every injection input
Rpi ipi 0 200
Rni ini 0 200
Rpq ipq 0 200
Rnq inq 0 200

* output followers' input capacitance
Cli1 ci1 0 12f
Cli2 ci2 0 12f
Clq1 cq1 0 12f
Clq2 cq2 0 12f

* Seed bursts into both tanks, Q's a quarter period ahead of I's for lead=1 and behind
* for lead=-1. They are zero after tseed.
Bki ci2 ci1 I = {seed}*sin(2*pi*{fseed}*time)*(time < {tseed} ? 1 : 0)
Bkq cq2 cq1 I = {seed}*sin(2*pi*{fseed}*time + {lead}*pi/2)*(time < {tseed} ? 1 : 0)

.control
save v(ci1) v(ci2) v(cq1) v(cq2) v(ei) v(bi1) v(xi.ec) v(xi.xc1) vdd#branch
tran 1p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata half.dat v(ci1) v(ci2) v(cq1) v(cq2) v(ei) v(bi1) v(xi.ec) v(xi.xc1) vdd#branch
.endc
.end
