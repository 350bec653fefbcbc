feasibility: one half of the divide-by-three variant without coupling, injected at QI1 and QI2 (base=0) or at the secondaries' cold ends (base=1)
.param fin=10.05e9 amp=0.1 anti=1 kick=0 base=1 rsrc=250
.param nxi=2 loff=1.28u
.param lcold=0.95u wcold=25.8u
.param lsec=0.5n iref=100u rshunt=0

* bias as ilfd_bias gives it: a unit reference and its drain shifter on 100 uA, VREF at VCC/4
Vdd vcc 0 {vdd}
Iref vcc vbn {iref}
Vr1 vr1 0 {0.75*vdd}
XMD dref vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS vbn vr1 dref 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* switching pair
XQ1A c1 b1 e 0 npn13G2 Nx=2
XQ1B c1 b1 e 0 npn13G2 Nx=2
XQ2A c2 b2 e 0 npn13G2 Nx=2
XQ2B c2 b2 e 0 npn13G2 Nx=2

* tail, 20 mirror units of iref
XRG g vbn 0 rppd w=0.5u l=2.0u
XMT e g 0 0 sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* tank: the divider's transformer model at 2 nH, a fixed MIM a side
* The secondary driven from C1 feeds B2, so its cold end (cold2) belongs to the B2 side.
XT1 c1 vcc b2 cold2 transformer lp=2n ls={lsec}
XT2 c2 vcc b1 cold1 transformer lp=2n ls={lsec}
XCT1 c1 0 cap_cmim w=27u l=27u
XCT2 c2 0 cap_cmim w=27u l=27u
Cl1 c1 0 12f
Cl2 c2 0 12f

* shunt across the tank to lower its loaded Q, off at rshunt=0
.if (rshunt > 0)
Rsh c1 c2 {rshunt}
.endif

.if (base == 1)

* base injection: INJP on the cold end feeding B1 (the C1 side), INJN on the one feeding B2
XRK1 cold1 vcc 0 rppd w=0.5u l={lcold}
XRK2 cold2 vcc 0 rppd w=0.5u l={lcold}
XCK1 injp cold1 cap_cmim w={wcold} l={wcold}
XCK2 injn cold2 cap_cmim w={wcold} l={wcold}
Vprobe1 inj1 cold1 0
Vprobe2 inj2 cold2 0

.else

* injection devices and their offset below VCC, cold ends on VCC
Vcold1 cold1 vcc 0
Vcold2 cold2 vcc 0
XQI1 c1 bi1 e 0 npn13G2 Nx={nxi}
XQI2 c2 bi2 e 0 npn13G2 Nx={nxi}
XROFF vcc off 0 rppd w=2u l={loff}
XMOFF off vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRB1 bi1 off 0 rppd w=0.5u l=7.7u
XRB2 bi2 off 0 rppd w=0.5u l=7.7u
XCI1 injp bi1 cap_cmim w=11.5u l=11.5u
XCI2 injn bi2 cap_cmim w=11.5u l=11.5u
Vprobe1 inj1 bi1 0
Vprobe2 inj2 bi2 0

.endif

* Drive in antiphase (anti=1) or on INJP alone with INJN at AC ground (anti=0), each
* source behind rsrc, the split's output resistance when set near 250 ohm.
Vinjp srcp 0 sin(0 {amp} {fin})
Vinjn srcn 0 sin(0 {-anti*amp} {fin})
Rsrcp srcp injp {max(rsrc, 1m)}
Rsrcn srcn injn {max(rsrc, 1m)}

* seed for free-running runs only (amp=0); zero after 0.6 ns
Ik c1 c2 pwl(0 0 10p {kick} 600p {kick} 610p 0)

* the input frequency and the scheme as vectors for the post script
Vfin fin 0 {fin}
Vscheme scheme 0 {base}

.control
save v(c1) v(c2) v(e) v(b1) v(inj1) v(injp) v(srcp) v(fin) vdd#branch vinjp#branch vinjn#branch v(srcn)
tran 1p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata feasibility.dat v(c1) v(c2) v(e) v(b1) v(inj1) v(injp) v(srcp) v(fin) vdd#branch vinjp#branch vinjn#branch v(srcn)
.endc
.end
