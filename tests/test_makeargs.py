import subprocess
import sys
from pathlib import Path

import pytest

from ilfd.makeargs import ArgumentError, main, parse

LOCK = ["lock", "FIN=10.0G", "PIN=-10dBm", "VTUNE=0.6", "CORNER=slow"]


def replaced(arguments, name, value):
    kept = [argument for argument in arguments if not argument.startswith(name + "=")]
    return kept + [f"{name}={value}"]


# accepted forms

@pytest.mark.parametrize("text, hertz", [("10.0G", 10e9), ("10G", 10e9), ("10.05GHz", 10.05e9),
                                         ("9800M", 9.8e9), ("9.8e9", 9.8e9)])
def test_fin_forms(text, hertz):
    assert parse(replaced(LOCK, "FIN", text)).fin_hz == hertz


@pytest.mark.parametrize("text, dbm", [("-10dBm", -10.0), ("0dBm", 0.0), ("+3dBm", 3.0),
                                       ("-10", -10.0)])
def test_pin_forms(text, dbm):
    assert parse(replaced(LOCK, "PIN", text)).pin_dbm == dbm


@pytest.mark.parametrize("text, volts", [("0", 0.0), ("0.6", 0.6), ("1.2", 1.2)])
def test_vtune_range_is_inclusive(text, volts):
    assert parse(replaced(LOCK, "VTUNE", text)).vtune_v == volts


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_corners(corner):
    assert parse(replaced(LOCK, "CORNER", corner)).corner == corner


@pytest.mark.parametrize("text, band", [("", None), ("0", 0), ("7", 7), ("15", 15)])
def test_bands(text, band):
    assert parse(LOCK + [f"BAND={text}"]).band == band


def test_lock_arguments_in_full():
    arguments = parse(LOCK + ["BAND=7"])
    assert (arguments.target, arguments.fin_hz, arguments.pin_dbm, arguments.vtune_v,
            arguments.corner, arguments.band) == ("lock", 10e9, -10.0, 0.6, "slow", 7)


def test_lockrange_and_dict_form():
    arguments = parse({"target": "lockrange", "VTUNE": "0.6", "FIN": ""})
    assert (arguments.target, arguments.vtune_v, arguments.fin_hz, arguments.band) == \
        ("lockrange", 0.6, None, None)


def test_main_prints_the_values(capsys):
    assert main(LOCK + ["BAND=7"]) == 0
    out, err = capsys.readouterr()
    assert out == "lock FIN=10 GHz PIN=-10 dBm VTUNE=0.6 V CORNER=slow BAND=7\n"
    assert err == ""


# refusals

REFUSED = {
    "fin unit": replaced(LOCK, "FIN", "10.0X"),
    "fin milli": replaced(LOCK, "FIN", "9800m"),
    "fin zero": replaced(LOCK, "FIN", "0G"),
    "fin negative": replaced(LOCK, "FIN", "-10G"),
    "pin unit": replaced(LOCK, "PIN", "-10dB"),
    "pin range": replaced(LOCK, "PIN", "+30dBm"),
    "vtune high": replaced(LOCK, "VTUNE", "1.5"),
    "vtune low": replaced(LOCK, "VTUNE", "-0.1"),
    "vtune text": replaced(LOCK, "VTUNE", "abc"),
    "corner": replaced(LOCK, "CORNER", "nominal"),
    "band 16": LOCK + ["BAND=16"],
    "band -1": LOCK + ["BAND=-1"],
    "band fraction": LOCK + ["BAND=7.5"],
    "fin missing": [argument for argument in LOCK if not argument.startswith("FIN=")],
    "fin empty": replaced(LOCK, "FIN", ""),
    "unknown name": LOCK + ["FREQ=10G"],
    "twice": LOCK + ["VTUNE=0.7"],
    "garbage": LOCK + ["garbage"],
    "newline": replaced(LOCK, "CORNER", "slow\nfast"),
    "lockrange fin": ["lockrange", "VTUNE=0.6", "FIN=10G"],
    "unknown target": ["lockedge", "VTUNE=0.6"],
    "no target": [],
    "divide 4": LOCK + ["DIVIDE=4"],
    "divide 1": LOCK + ["DIVIDE=1"],
    "divide fraction": LOCK + ["DIVIDE=3.0"],
    "divide text": LOCK + ["DIVIDE=three"],
    "divide sign": LOCK + ["DIVIDE=+3"],
    "divide twice": LOCK + ["DIVIDE=3", "DIVIDE=2"],
    "lockrange divide": ["lockrange", "VTUNE=0.6", "DIVIDE=6"],
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refusal_gives_one_line_and_exit_2(capsys, case):
    assert main(REFUSED[case]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and err.endswith("\n")
    assert err.startswith("make")


def test_refusal_names_the_value():
    with pytest.raises(ArgumentError, match=r"^make lock: VTUNE=1.5 is outside 0 to 1.2 V$"):
        parse(replaced(LOCK, "VTUNE", "1.5"))


def test_module_entry_point_refuses():
    completed = subprocess.run([sys.executable, "-m", "ilfd.makeargs", *replaced(LOCK, "BAND", "16")],
                               capture_output=True, text=True, timeout=60,
                               cwd=Path(__file__).resolve().parents[1])
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert completed.stderr == "make lock: BAND=16 is outside 0 to 15\n"


# division ratio

@pytest.mark.parametrize("target", [LOCK, ["lockrange", "VTUNE=0.6"]], ids=["lock", "lockrange"])
@pytest.mark.parametrize("text, divide", [("", 2), ("2", 2), ("3", 3)])
def test_divide(target, text, divide):
    assert parse(target + [f"DIVIDE={text}"]).divide == divide


def test_divide_defaults_to_two():
    assert parse(LOCK).divide == 2
    assert parse({"target": "lockrange", "VTUNE": "0.6"}).divide == 2


def test_main_names_the_ratio_of_the_variant(capsys):
    assert main(LOCK + ["DIVIDE=3"]) == 0
    assert capsys.readouterr().out == \
        "lock FIN=10 GHz PIN=-10 dBm VTUNE=0.6 V CORNER=slow BAND=auto DIVIDE=3\n"


def test_divide_refusal_names_the_value():
    with pytest.raises(ArgumentError, match=r"^make lockrange: DIVIDE=4 is not 2 or 3$"):
        parse(["lockrange", "VTUNE=0.6", "DIVIDE=4"])
