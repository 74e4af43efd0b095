from pathlib import Path

import pytest

from netlist import size_of

ROOT = Path(__file__).resolve().parent.parent

# headroom replica against the device it stands for
REPLICAS = {
    "XR1P": ("gm_core", "XM1P"),
    "XR1N": ("gm_core", "XM1N"),
    "XRSA": ("summing_stage", "XMSA"),
    "XRSB": ("summing_stage", "XMSB"),
    "XRN2": ("bias", "XMN2"),
    "XRN3": ("bias", "XMN3"),
}


@pytest.mark.parametrize("replica", sorted(REPLICAS))
def test_headroom_replica_matches_cell(replica):
    cell, device = REPLICAS[replica]
    bench = size_of(ROOT / "benches" / "headroom.sp", replica)
    in_cell = size_of(ROOT / "cells" / f"{cell}.spice", device)
    assert bench == in_cell


def test_size_of_finds_a_missing_device():
    with pytest.raises(AssertionError):
        size_of(ROOT / "cells" / "gm_core.spice", "XNOSUCH")
