"""Weak bench of the variant: free-running set to 3.3333 GHz plus 2 MHz, then locked at
10.0 GHz and -5 dBm from rest."""

import functools

from benches import weak
from ilfd import spicerun, variant

FIN_HZ = 10.0e9
PIN_DBM = -5.0

# 2 MHz off a third of the input, so that a run whose injection does nothing drifts by
# about 14 degrees over the judged window
F_FREE_HZ = FIN_HZ / variant.DIVIDE + 2e6

# From rest the oscillation builds up in a few ns and then pulls in. The settle covers
# three lock time constants at -5 dBm with room for that build-up.
SETTLE_NS = 40.0


if __name__ == "__main__":
    spicerun.command("weak", functools.partial(weak.main, variant.VARIANT, FIN_HZ, PIN_DBM,
                                               F_FREE_HZ, SETTLE_NS))
