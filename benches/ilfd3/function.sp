function: the variant locked at 10.05 GHz, 0 dBm, VTUNE 0.6 V, nominal band, from rest
.include ../../spice/ilfd3_top.spice
.include fixture.inc
.param fin=10.05e9 pin=0 rfon=1 rfac=0 vtune=0.6 band=8 kick=0 tkick=0 vstart=1 tramp=1n

.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ci1) v(xdut.ci2) v(xdut.cq1) v(xdut.cq2) v(xdut.ei) v(xdut.eq) v(xdut.xi.ec) v(xdut.xq.ec) v(vcc) vdd#branch
tran 1p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata function.dat v(outip) v(outin) v(outqp) v(outqn) v(xdut.ci1) v(xdut.ci2) v(xdut.cq1) v(xdut.cq2) v(xdut.ei) v(xdut.eq) v(xdut.xi.ec) v(xdut.xq.ec) v(vcc) vdd#branch
.endc
.end
