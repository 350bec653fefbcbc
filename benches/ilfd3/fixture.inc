* Whole-variant fixture: the sources and loads around ilfd3_top
* Expects .param fin, pin, rfon, rfac, vtune, band, kick, tkick, vstart and tramp
* from the deck.

.param rfamp = {rfon*sqrt(8*50*1e-3*exp(pin/10*ln(10)))}
.param b3 = {floor(band/8)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b0 = {band - 2*floor(band/2)}

XDUT vcc 0 rfin outip outin outqp outqn vtune iref band3 band2 band1 band0 ilfd3_top

* supply and reference current, ramped from vstart*vdd over tramp
Vdd vcc 0 pwl(0 {vstart*vdd} {tramp} {vdd})
Iref vcc iref pwl(0 {vstart*100u} {tramp} 100u)

* input from a 50 ohm source, rfamp open-circuit for pin dBm available
Vrf rfsrc 0 dc 0 ac {rfac} sin(0 {rfamp} {fin})
Rrf rfsrc rfin 50

* tuning voltage behind 1 kohm, band levels at 0 or VCC
Vtune vtsrc 0 {vtune}
Rtune vtsrc vtune 1k
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}

* next stages' inputs: 100 fF and their own 5 kohm bias to 1.0 V on each output
Vrx rxbias 0 1.0
Clip outip 0 100f
Clin outin 0 100f
Clqp outqp 0 100f
Clqn outqn 0 100f
Rlip outip rxbias 5k
Rlin outin rxbias 5k
Rlqp outqp rxbias 5k
Rlqn outqn rxbias 5k

* Kick of the I tank alone near its free-running frequency, zero after tkick. The Q
* half starts from rest, so the coupling alone chooses the sense.
Bkick xdut.ci2 xdut.ci1 I = {kick}*sin(2*pi*fin/3*time)*(time < {tkick} ? 1 : 0)
