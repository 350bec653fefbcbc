half: two halves in quadrature behind the real input path, free-running from a seeded start (rfon=0) or driven
.param vtune=0.6 band=8 lead=1 seed=5u fseed=3.35e9 tseed=1.2n
.param rfon=0 pin=0 fin=10.05e9
.param rfamp = {rfon*sqrt(8*50*1e-3*exp(pin/10*ln(10)))}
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

* input path from a 50 ohm source, pin dBm available when rfon=1
Vrf rfsrc 0 sin(0 {rfamp} {fin})
Rrf rfsrc rfin 50
Cpad rfin 0 60f
XIN vcc 0 rfin inp inn vbn ilfd3_inbuf
XSPLIT 0 inp inn ipi ini ipq inq ilfd3_split
Cwip ipi 0 10f
Cwin ini 0 10f
Cwqp ipq 0 10f
Cwqn inq 0 10f

* The I half takes the Q half's bases crossed and the Q half takes the I half's straight.
XI vcc 0 ci1 ci2 bi1 bi2 ei bq2 bq1 ipi ini ki1 ki2 vbn vtune vref band3 band2 band1 band0 ilfd3_half
XQ vcc 0 cq1 cq2 bq1 bq2 eq bi1 bi2 ipq inq kq1 kq2 vbn vtune vref band3 band2 band1 band0 ilfd3_half
XTI1 ci1 vcc bi2 ki2 transformer lp=1.87n ls=0.4675n
XTI2 ci2 vcc bi1 ki1 transformer lp=1.87n ls=0.4675n
XTQ1 cq1 vcc bq2 kq2 transformer lp=1.87n ls=0.4675n
XTQ2 cq2 vcc bq1 kq1 transformer lp=1.87n ls=0.4675n

* output followers' input capacitance
Cli1 ci1 0 12f
Cli2 ci2 0 12f
Clq1 cq1 0 12f
Clq2 cq2 0 12f

* Seed bursts into both tanks, Q's a quarter period ahead of I's for lead=1 and behind
* for lead=-1. They are zero after tseed.
* A driven run starts from rest, so that the circuit and not the burst picks the sense.
Bki ci2 ci1 I = {seed*(1-rfon)}*sin(2*pi*{fseed}*time)*(time < {tseed} ? 1 : 0)
Bkq cq2 cq1 I = {seed*(1-rfon)}*sin(2*pi*{fseed}*time + {lead}*pi/2)*(time < {tseed} ? 1 : 0)

* the input frequency and its switch as vectors for the post script
Vfin fin 0 {fin}
Vrfon rfon 0 {rfon}

.control
save v(ci1) v(ci2) v(cq1) v(cq2) v(ei) v(bi1) v(xi.ec) v(xi.xc1) v(ki1) v(kq1) v(fin) v(rfon) vdd#branch
tran 1p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata half.dat v(ci1) v(ci2) v(cq1) v(cq2) v(ei) v(bi1) v(xi.ec) v(xi.xc1) v(ki1) v(kq1) v(fin) v(rfon) vdd#branch
.endc
.end
