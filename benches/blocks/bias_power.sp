bias power: the bias block alone on 100 uA, supply power with IREF counted

* IREF comes from the same supply, so that one branch carries the whole power
Vdd vcc 0 {vdd}
Iref vcc iref 100u
Xdut vcc 0 iref vbn vref ilfd_bias

.control
save vcc vbn vref vdd#branch
tran 20p 20n
meas tran isupply avg vdd#branch from=10n to=20n
meas tran vsupply avg v(vcc) from=10n to=20n
meas tran vbn_v avg v(vbn) from=10n to=20n
meas tran vref_v avg v(vref) from=10n to=20n
let power_mw = -isupply*vsupply*1000
echo "power_mw = $&power_mw"
echo "vbn_v = $&vbn_v"
echo "vref_v = $&vref_v"
.endc

.end
