bias block bench: ilfd_bias with unit copies at the followers' and tail's drain levels

* Supplies
Vdd vcc 0 {vdd}
Vbias vccbias 0 {vdd}
Iref vcc iref 100u

Xdut vccbias 0 iref vbn vref ilfd_bias

* Unit copies
* The first copy sits at the corner's emitter level, estimated as vdd - 0.83 V.
Xunit demit vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xunit018 d018 vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xunit037 d037 vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xunit056 d056 vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vemit demit 0 {vdd-0.83}
V018 d018 0 0.18
V037 d037 0 0.37
V056 d056 0 0.56

* Reference drain, read from outside
* The extracted block keeps no name for DREF. A copy carries exactly IREF when its
* drain sits at DREF, so a DC sweep of this copy's drain finds the level.
Xlevel dlevel vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vlevel dlevel 0 {vdd-0.83}

.control
save vbn vref vbias#branch vemit#branch v018#branch v037#branch v056#branch vlevel#branch
tran 20p 20n

* Averages over the settled window
meas tran vbn_v avg v(vbn) from=10n to=20n
meas tran vref_v avg v(vref) from=10n to=20n
meas tran isupply avg vbias#branch from=10n to=20n
meas tran iemit avg vemit#branch from=10n to=20n
meas tran i018 avg v018#branch from=10n to=20n
meas tran i037 avg v037#branch from=10n to=20n
meas tran i056 avg v056#branch from=10n to=20n

let bias_ua = -isupply*1e6
let unit_ua = -iemit*1e6
let unit_ua_0v18 = -i018*1e6
let unit_ua_0v37 = -i037*1e6
let unit_ua_0v56 = -i056*1e6
echo "bias_ua = $&bias_ua"
echo "unit_ua = $&unit_ua"
echo "unit_ua_0v18 = $&unit_ua_0v18"
echo "unit_ua_0v37 = $&unit_ua_0v37"
echo "unit_ua_0v56 = $&unit_ua_0v56"

dc Vlevel 0.05 0.7 1m
let copy_ua = -vlevel#branch*1e6
meas dc dref_v when copy_ua=100
.endc

.end
