"""Checks of the arguments that make passes to the lock benches."""

import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from typing import Optional

CORNERS = ("typical", "slow", "fast")
FIN_RANGE_HZ = (Decimal("1e9"), Decimal("40e9"))
PIN_RANGE_DBM = (Decimal("-40"), Decimal("10"))
VTUNE_RANGE_V = (Decimal("0"), Decimal("1.2"))
BAND_RANGE = (0, 15)
RATIOS = ("2", "3")

TARGETS = {
    "lock": {"required": ("FIN", "PIN", "VTUNE", "CORNER"), "optional": ("BAND", "DIVIDE")},
    "lockrange": {"required": ("VTUNE",), "optional": ("CORNER", "BAND", "DIVIDE")},
}
KNOWN = ("FIN", "PIN", "VTUNE", "CORNER", "BAND", "DIVIDE")
EXAMPLES = {"FIN": "10.0G", "PIN": "-10dBm", "VTUNE": "0.6", "CORNER": "slow", "BAND": "7",
            "DIVIDE": "3"}

_NUMBER = r"[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"
_FREQUENCY = re.compile(rf"(?P<number>{_NUMBER})(?P<prefix>[kKMG]?)(?:[Hh][Zz])?", re.ASCII)
_POWER = re.compile(rf"(?P<number>{_NUMBER})(?:[dD][bB][mM])?", re.ASCII)
_VOLTAGE = re.compile(rf"(?P<number>{_NUMBER})[vV]?", re.ASCII)
_INTEGER = re.compile(r"[+-]?[0-9]+", re.ASCII)
_PREFIXES = {"": 1, "k": 10**3, "K": 10**3, "M": 10**6, "G": 10**9}


class ArgumentError(ValueError):
    pass


@dataclass(frozen=True)
class MakeArguments:
    target: str
    vtune_v: float
    corner: str
    band: Optional[int]
    fin_hz: Optional[float] = None
    pin_dbm: Optional[float] = None
    divide: int = 2

    def describe(self):
        words = [self.target]
        if self.fin_hz is not None:
            words.append(f"FIN={self.fin_hz / 1e9:.9g} GHz")
        if self.pin_dbm is not None:
            words.append(f"PIN={self.pin_dbm:+g} dBm")
        words.append(f"VTUNE={self.vtune_v:g} V")
        words.append(f"CORNER={self.corner}")
        words.append(f"BAND={'auto' if self.band is None else self.band}")
        if self.divide != 2:
            words.append(f"DIVIDE={self.divide}")
        return " ".join(words)


def parse(arguments):
    """Check make's arguments, given as ["lock", "FIN=10.0G", ...] or as
    {"target": "lock", "FIN": "10.0G", ...}. Raises ArgumentError with one line."""
    target, pairs = _split(arguments)
    where = f"make {target}"
    allowed = TARGETS[target]["required"] + TARGETS[target]["optional"]

    # names and duplicates
    values = {}
    for name, value in pairs:
        if name in values:
            raise ArgumentError(f"{where}: {_show(name)} is given twice")
        if name not in KNOWN or (name not in allowed and value != ""):
            raise ArgumentError(
                f"{where}: {_show(name)} is not an argument of this target "
                f"({', '.join(allowed)})")
        values[name] = value
    for name in TARGETS[target]["required"]:
        if values.get(name, "") == "":
            raise ArgumentError(f"{where}: {name} is missing (for example {name}={EXAMPLES[name]})")

    # values
    fin = pin = None
    if "FIN" in allowed:
        fin = _frequency(where, values["FIN"])
    if "PIN" in allowed:
        pin = _power(where, values["PIN"])
    vtune = _voltage(where, values["VTUNE"])
    corner = values.get("CORNER", "") or "typical"
    if corner not in CORNERS:
        raise ArgumentError(
            f"{where}: CORNER={_show(corner)} is not one of {', '.join(CORNERS)}")
    band = _band(where, values.get("BAND", ""))
    divide = values.get("DIVIDE", "") or "2"
    if divide not in RATIOS:
        raise ArgumentError(f"{where}: DIVIDE={_show(divide)} is not 2 or 3")

    return MakeArguments(target=target, vtune_v=vtune, corner=corner, band=band,
                         fin_hz=fin, pin_dbm=pin, divide=int(divide))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        arguments = parse(argv)
    except ArgumentError as error:
        print(error, file=sys.stderr)
        return 2
    print(arguments.describe())
    return 0


def _split(arguments):
    targets = " or ".join(TARGETS)
    if isinstance(arguments, str):
        arguments = arguments.split()
    if isinstance(arguments, dict):
        target = arguments.get("target")
        words = [f"{name}={_text(value)}" for name, value in arguments.items() if name != "target"]
    else:
        arguments = [str(argument) for argument in arguments]
        target = arguments[0] if arguments else None
        words = arguments[1:]
    if target is None:
        raise ArgumentError(f"make: no target given ({targets})")
    if target not in TARGETS:
        raise ArgumentError(f"make: unknown target {str(target)!r} ({targets})")

    pairs = []
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ArgumentError(f"make {target}: {word!r} is not NAME=value")
        pairs.append((name, value))
    return target, pairs


def _frequency(where, text):
    match = _FREQUENCY.fullmatch(text)
    hertz = _decimal(match["number"], _PREFIXES[match["prefix"]]) if match else None
    if hertz is None:
        raise ArgumentError(
            f"{where}: FIN={_show(text)} is not a frequency (for example 10.0G, 9800M or 9.8e9)")
    if hertz <= 0:
        raise ArgumentError(f"{where}: FIN={_show(text)} is not a positive frequency")
    low, high = FIN_RANGE_HZ
    if not low <= hertz <= high:
        raise ArgumentError(f"{where}: FIN={_show(text)} is outside 1 to 40 GHz")
    return float(hertz)


def _power(where, text):
    match = _POWER.fullmatch(text)
    dbm = _decimal(match["number"]) if match else None
    if dbm is None:
        raise ArgumentError(f"{where}: PIN={_show(text)} is not a power in dBm (for example -10dBm)")
    low, high = PIN_RANGE_DBM
    if not low <= dbm <= high:
        raise ArgumentError(f"{where}: PIN={_show(text)} is outside -40 to +10 dBm")
    return float(dbm) + 0.0


def _voltage(where, text):
    match = _VOLTAGE.fullmatch(text)
    volts = _decimal(match["number"]) if match else None
    if volts is None:
        raise ArgumentError(f"{where}: VTUNE={_show(text)} is not a voltage (for example 0.6)")
    low, high = VTUNE_RANGE_V
    if not low <= volts <= high:
        raise ArgumentError(f"{where}: VTUNE={_show(text)} is outside 0 to 1.2 V")
    return float(volts) + 0.0


def _band(where, text):
    if text == "":
        return None
    low, high = BAND_RANGE
    if not _INTEGER.fullmatch(text) or len(text) > 8:
        raise ArgumentError(
            f"{where}: BAND={_show(text)} is not an integer from 0 to 15 (or empty for auto)")
    band = int(text)
    if not low <= band <= high:
        raise ArgumentError(f"{where}: BAND={_show(text)} is outside 0 to 15")
    return band


def _decimal(number, scale=1):
    try:
        value = Decimal(number) * scale
    except ArithmeticError:
        return None
    return value if value.is_finite() else None


def _text(value):
    return "" if value is None else str(value)


def _show(text):
    if text and re.fullmatch(r"[!-~]+", text, re.ASCII):
        return text
    return repr(text)


if __name__ == "__main__":
    sys.exit(main())
