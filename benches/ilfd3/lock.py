"""Lock bench of the variant behind make lock DIVIDE=3: one input at one corner."""

import functools

from benches import lock
from ilfd import spicerun, variant

if __name__ == "__main__":
    spicerun.command("lock", functools.partial(lock.main, variant.VARIANT, variant.print_lock))
