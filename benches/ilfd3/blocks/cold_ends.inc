* One half's cold ends and bases as a load for the input path, for the block benches
* Expects .param cold_cap and cold_res from the deck.

* MIM side from 1.5 fF/um2 and 40 aF/um of edge, rppd length from 260 ohm/sq and 70 ohm
* of heads, both at typical
.param cold_side={1e-6*(sqrt(0.0256 + 6e15*cold_cap) - 0.16)/3}
.param cold_length={(cold_res - 140)*0.506e-6/260}

* One side of a half's pair under base injection: the split output drives the cold end
* of a secondary through the MIM, the cold end sits on VCC through the rppd, and the
* hot end is the base of two Nx=2 devices. The primary is shorted to VCC, so the base
* sees the secondary's leakage inductance only.
.subckt base_side VCC INJ COLD HOT EMIT
XCcold INJ COLD cap_cmim w={cold_side} l={cold_side} $ cold_cap, the half's 1 pF by default
XRcold VCC COLD 0 rppd w=0.5u l={cold_length} $ cold_res, the half's 500 ohm by default
Xtr VCC VCC HOT COLD transformer lp=1.87n ls=0.4675n $ the half's winding pair
XQa VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1A of the half
XQb VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1B
XWcold COLD 0 cparasitic c=5f $ estimated cold-end wire
XWhot HOT 0 cparasitic c=6f $ the half's base wire
.ends base_side

* Both sides of one half on a shared emitter, 0.5 mA a device as in the core tail
.subckt base_half VCC INJP INJN COLDP COLDN HOTP HOTN
Xp VCC INJP COLDP HOTP emit base_side
Xn VCC INJN COLDN HOTN emit base_side
Itail emit 0 2m $ the half's core tail
XWemit emit 0 cparasitic c=10f $ estimated emitter wire
.ends base_half
