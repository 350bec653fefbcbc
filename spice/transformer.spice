* Lumped transformer: one winding pair of the tank
* k = 0.8 and Q = 10 at 5 GHz in each winding, equal at every corner.
* Dots are on P1 and S1: S1 moves in phase with P1.

.subckt transformer P1 P2 S1 S2 lp=0.87n ls=0.2175n
.param rp={2*3.14159265*5e9*lp/10}
.param rs={2*3.14159265*5e9*ls/10}

* windings
Lpri P1 pmid {lp}
Rpri pmid P2 {rp}
Lsec S1 smid {ls}
Rsec smid S2 {rs}
Kps Lpri Lsec 0.8
.ends transformer
