function: locked at 10.05 GHz, 0 dBm, VTUNE 0.6 V, nominal band
.include ../spice/ilfd_top.spice
.include fixture.inc
.param fin=10.05e9 pin=0 rfon=1 rfac=0 vtune=0.6 band=8 kick=1m tkick=0.4n vstart=1 tramp=1n

.control
save v(outp) v(outn) v(xdut.c1) v(xdut.c2) v(xdut.b1) v(xdut.b2) v(xdut.e) v(vcc) l.xdut.xt1.lpri#branch l.xdut.xt1.lsec#branch l.xdut.xt2.lpri#branch l.xdut.xt2.lsec#branch vdd#branch v(xdut.xcore.g)
tran 1p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata function.dat v(outp) v(outn) v(xdut.c1) v(xdut.c2) v(xdut.b1) v(xdut.b2) v(xdut.e) v(vcc) l.xdut.xt1.lpri#branch l.xdut.xt1.lsec#branch l.xdut.xt2.lpri#branch l.xdut.xt2.lsec#branch vdd#branch v(xdut.xcore.g)
.endc
.end
