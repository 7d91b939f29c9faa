# ==============================================================================
# test_wiring.py : estimated slice wiring for design copies
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "design"))

import variant  # noqa: E402
import wiring  # noqa: E402


def test_estimate_holds_the_budget():
    assert wiring.check(wiring.LOADS) == pytest.approx(35.0)
    assert max(farads for nets in wiring.LOADS.values() for farads in nets.values()) <= 8.0


def test_static_nets_get_no_wiring():
    nets = {net for loads in wiring.LOADS.values() for net in loads}
    assert not nets & {"vdd", "vss", "inp", "inn", "bias", "ap", "an", "tail"}


def test_every_net_is_in_its_block():
    # a renamed net must show here before a design run is made
    for cell, loads in wiring.LOADS.items():
        text = (variant.ROOT / variant.netlist(cell)).read_text()
        lines = variant.edit(text, cell=cell, loads=loads).splitlines()
        assert sum(line.startswith("cwire_") for line in lines) == len(loads)


@pytest.mark.parametrize("change, message", [
    ({"habix_slice": {"ck": 9.0, "ckb": 5.0}}, "above 8 fF"),
    ({"habix_slice": {"ck": 8.0, "ckb": 7.0}}, "not the budget's 35 fF"),
], ids=["heavy_net", "over_budget"])
def test_bad_estimate(change, message):
    loads = {cell: dict(nets) for cell, nets in wiring.LOADS.items()}
    for cell, nets in change.items():
        loads[cell].update(nets)
    with pytest.raises(variant.VariantError, match=message):
        wiring.check(loads)


def test_table_ends_with_the_total():
    lines = wiring.table(wiring.LOADS).splitlines()
    assert lines[-2].split() == ["total", "35"]
