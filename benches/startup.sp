startup: free-running swing 40 ns after power-up, no input, slow corner
.include ../spice/ilfd_top.spice
.include fixture.inc
.param fin=10.05e9 pin=0 rfon=0 rfac=0 vtune=0.6 band=8 kick=0 tkick=0 vstart=0 tramp=1n

* Differential imbalance standing in for noise: 10 nA rms, new every 20 ps, from the
* run's seed. The tank's own thermal noise is near 1 uA rms in that bandwidth.
Iseed xdut.c1 xdut.c2 trrandom(2 20p 0 10n 0)

.control
save v(outp) v(outn)
tran 1p 41n 0 2p
let vout = v(outp) - v(outn)
meas tran vmax max vout from=39n to=41n
meas tran vmin min vout from=39n to=41n
let swing = (vmax - vmin) / 2 * 1000
echo "swing_mvpd = $&swing"
.endc
.end
