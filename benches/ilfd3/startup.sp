startup: free-running swing of both halves 40 ns after power-up, no input, slow corner
.include ../../spice/ilfd3_top.spice
.include fixture.inc
.param fin=10.05e9 pin=0 rfon=0 rfac=0 vtune=0.6 band=8 kick=0 tkick=0 vstart=0 tramp=1n

* Differential imbalances standing in for noise: 10 nA rms into each tank, new every
* 20 ps, from the run's seed. The tanks' own thermal noise is near 1 uA rms in that
* bandwidth.
Iseedi xdut.ci1 xdut.ci2 trrandom(2 20p 0 10n 0)
Iseedq xdut.cq1 xdut.cq2 trrandom(2 20p 0 10n 0)

.control
save v(outip) v(outin) v(outqp) v(outqn)
tran 1p 41n 0 2p
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
meas tran imax max vouti from=39n to=41n
meas tran imin min vouti from=39n to=41n
meas tran qmax max voutq from=39n to=41n
meas tran qmin min voutq from=39n to=41n
let swingi = (imax - imin) / 2 * 1000
let swingq = (qmax - qmin) / 2 * 1000
let swing = swingi
if swingq < swingi
  let swing = swingq
end
echo "swing_i_mvpd = $&swingi"
echo "swing_q_mvpd = $&swingq"
echo "swing_mvpd = $&swing"
.endc
.end
