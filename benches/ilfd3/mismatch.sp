mismatch: the variant free-running at band 8, VTUNE 0.6 V, coupled, then each half alone
.include ../../spice/ilfd3_top.spice
.include fixture.inc
.param fin=10.05e9 pin=0 rfon=0 rfac=0 vtune=0.6 band=8 kick=1m tkick=0.4n vstart=1 tramp=1n
.param hold=1a kickq=0

* The second run ties each coupling pair's two bases together for AC, so that every half
* runs at its own frequency with the coupling pair's DC current and load still on its tank.
Choldi xdut.xi.xc1 xdut.xi.xc2 {hold} $ 1 nF in the second run, 0.05 ohm at 3.35 GHz against the 1 kohm lag resistors
Choldq xdut.xq.xc1 xdut.xq.xc2 {hold} $ the same for the Q half

* Without coupling the Q tank needs a kick of its own, as the fixture gives the I tank.
Bkickq xdut.cq2 xdut.cq1 I = {kickq}*sin(2*pi*fin/3*time)*(time < {tkick} ? 1 : 0) $ 1 mA in the second run, the fixture's kick

.control
save v(outip) v(outin) v(outqp) v(outqn)
set wr_singlescale
set wr_vecnames
tran 1p 12n 0 2p
wrdata coupled.dat v(outip) v(outin) v(outqp) v(outqn)
alterparam hold=1n
alterparam kickq=1m
reset
tran 1p 12n 0 2p
wrdata alone.dat v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
