feasibility: one half of the divide-by-three variant without coupling, injected at its QI1 and QI2 bases
.param fin=10.05e9 amp=0.2 anti=1 kick=0 nxi=2 loff=3.1u

* bias as ilfd_bias gives it: a unit reference and its drain shifter on 100 uA, VREF at VCC/4
Vdd vcc 0 {vdd}
Iref vcc vbn 100u
Vr1 vr1 0 {0.75*vdd}
XMD dref vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS vbn vr1 dref 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* switching pair
XQ1A c1 b1 e 0 npn13G2 Nx=2
XQ1B c1 b1 e 0 npn13G2 Nx=2
XQ2A c2 b2 e 0 npn13G2 Nx=2
XQ2B c2 b2 e 0 npn13G2 Nx=2

* tail, 20 mirror units
XRG g vbn 0 rppd w=0.5u l=2.0u
XMT e g 0 0 sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* injection devices and their offset below VCC
XQI1 c1 bi1 e 0 npn13G2 Nx={nxi}
XQI2 c2 bi2 e 0 npn13G2 Nx={nxi}
XROFF vcc off 0 rppd w=2u l={loff}
XMOFF off vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRB1 bi1 off 0 rppd w=0.5u l=7.7u
XRB2 bi2 off 0 rppd w=0.5u l=7.7u
XCI1 injp bi1 cap_cmim w=11.5u l=11.5u
XCI2 injn bi2 cap_cmim w=11.5u l=11.5u

* tank: the divider's transformer model at 2 nH, a fixed MIM a side
XT1 c1 vcc b2 vcc transformer lp=2n ls=0.5n
XT2 c2 vcc b1 vcc transformer lp=2n ls=0.5n
XCT1 c1 0 cap_cmim w=27u l=27u
XCT2 c2 0 cap_cmim w=27u l=27u
Cl1 c1 0 12f
Cl2 c2 0 12f

* drive in antiphase (anti=1) or on QI1 alone with INJN at AC ground (anti=0)
Vinjp injp 0 sin(0 {amp} {fin})
Vinjn injn 0 sin(0 {-anti*amp} {fin})

* seed for free-running runs only (amp=0); zero after 0.6 ns
Ik c1 c2 pwl(0 0 10p {kick} 600p {kick} 610p 0)

* the input frequency as a vector for the post script
Vfin fin 0 {fin}

.control
save v(c1) v(c2) v(e) v(b1) v(bi1) v(bi2) v(off) v(fin) vdd#branch
tran 1p 40n 0 2p
set wr_singlescale
set wr_vecnames
wrdata feasibility.dat v(c1) v(c2) v(e) v(b1) v(bi1) v(bi2) v(off) v(fin) vdd#branch
.endc
.end
