import importlib.util
import pathlib

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "oscillator.py"
spec = importlib.util.spec_from_file_location("oscillator", SCRIPT)
oscillator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(oscillator)


def trim_units():
    units = {}
    for row, line in enumerate(oscillator.TRIM_MAP):
        for column, code in enumerate(line.replace(" ", "")):
            units.setdefault(code, []).append((row, column))
    return units


def test_trim_map_holds_binary_weights():
    units = trim_units()
    for bit in range(5):
        assert len(units[str(bit)]) == 2 ** bit
    assert len(units["D"]) == 5


def test_trim_bits_share_a_centre():
    centre = (len(oscillator.TRIM_MAP) - 1) / 2
    for bit in range(1, 5):
        places = trim_units()[str(bit)]
        row = sum(r for r, _ in places) / len(places)
        column = sum(c for _, c in places) / len(places)
        assert abs(row - centre) < 0.01 and abs(column - centre) < 0.01


def test_resistor_dummies_close_the_row():
    items = oscillator.common_centroid("ABA", {"A": [("a", "m"), ("m", "b")], "B": [("c", "d")]}, 1, 10, "unit")
    nets = [[pin[0] for pin in item.pins] for item in items]
    assert nets == [["vss", "vss"], ["a", "m"], ["c", "d"], ["m", "b"], ["vss", "vss"]]


def test_mos_strips_alternate_source_and_drain():
    item = oscillator.mos("nmosHV", "d", "g", "s", 4, 0.6, 2, "unit")
    strips = [pin for pin in item.pins if pin[4] == "up"]
    assert [pin[0] for pin in strips] == ["s", "d", "s"]
    assert [pin[0] for pin in item.pins if pin[4] == "down"] == ["g"]
    assert strips[0][1] < strips[1][1] < strips[2][1]
