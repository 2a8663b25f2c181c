# ----------------------------------------------------------------------------
# test_mismatch.py   m= expansion and seeded delvtrand offsets
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from nukmeasure import mismatch
from nukmeasure.mismatch import MismatchError

MERGED = """* banner
.subckt blk vdd vss in out bias
Npa     out  in   xp   vdd  pmos_slvt L=20n nfin=4 m=3  $ three stacks
Npb     xp   in   vdd  vdd  pmos_slvt L=20n nfin=4 m=3
Nna     out  in   vss  vss  nmos_slvt L=20n nfin=2 m=2  $ two in parallel
Nsink   bias bias xs   vss  nmos_lvt  L=20n nfin=1
+       m=4
Nsinkb  xs   bias vss  vss  nmos_lvt  L=20n nfin=1 m=4
Nmirror out  bias vss  vss  nmos_lvt  L=20n nfin=1 m=4
Cw_out  out  vss  {0.15f*wscale}
.ends blk
.subckt other a b
N9 a b 0 0 nmos_lvt L=20n nfin=1 m=2
.ends other
"""

UNMERGED = """* banner
.subckt blk vdd vss in out bias
Np1a    out  in   xp1  vdd  pmos_slvt L=20n nfin=4
Np1b    xp1  in   vdd  vdd  pmos_slvt L=20n nfin=4
Np2a    out  in   xp2  vdd  pmos_slvt L=20n nfin=4
Np2b    xp2  in   vdd  vdd  pmos_slvt L=20n nfin=4
Np3a    out  in   xp3  vdd  pmos_slvt L=20n nfin=4
Np3b    xp3  in   vdd  vdd  pmos_slvt L=20n nfin=4
Nna1    out  in   vss  vss  nmos_slvt L=20n nfin=2
Nna2    out  in   vss  vss  nmos_slvt L=20n nfin=2
Ns1a    bias bias xs1  vss  nmos_lvt  L=20n nfin=1
Ns1b    xs1  bias vss  vss  nmos_lvt  L=20n nfin=1
Ns2a    bias bias xs2  vss  nmos_lvt  L=20n nfin=1
Ns2b    xs2  bias vss  vss  nmos_lvt  L=20n nfin=1
Ns3a    bias bias xs3  vss  nmos_lvt  L=20n nfin=1
Ns3b    xs3  bias vss  vss  nmos_lvt  L=20n nfin=1
Ns4a    bias bias xs4  vss  nmos_lvt  L=20n nfin=1
Ns4b    xs4  bias vss  vss  nmos_lvt  L=20n nfin=1
Nm1     out  bias vss  vss  nmos_lvt  L=20n nfin=1
Nm2     out  bias vss  vss  nmos_lvt  L=20n nfin=1
Nm3     out  bias vss  vss  nmos_lvt  L=20n nfin=1
Nm4     out  bias vss  vss  nmos_lvt  L=20n nfin=1
Cw_out  out  vss  {0.15f*wscale}
.ends blk
"""


def devices(text, name="blk"):
    lines = text.split("\n")
    first, last = mismatch.subckt_span(lines, name)
    found = mismatch.device_statements(lines, first, last)
    return [mismatch.joined(lines, start, end)[0].split() for start, end in found]


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# ---- expansion ------------------------------------------------------------------

def test_every_instance_is_kept():
    assert mismatch.instance_count(MERGED, "blk") == 3 + 3 + 2 + 4 + 4 + 4 == 20
    written = devices(mismatch.expanded(MERGED, ["blk"]))
    assert len(written) == 20
    assert all(not any(token.lower().startswith("m=") for token in device) for device in written)
    assert "N9 a b 0 0 nmos_lvt L=20n nfin=1 m=2" in mismatch.expanded(MERGED, ["blk"])


def test_stacks_come_back_in_the_unmerged_order_with_their_own_nodes():
    written = devices(mismatch.expanded(MERGED, ["blk"]))
    original = devices(UNMERGED)
    renamed = {}
    for new, old in zip(written, original):
        assert new[5:] == old[5:]
        for token, was in zip(new[1:5], old[1:5]):
            assert renamed.setdefault(was, token) == token
    assert len(set(renamed.values())) == len(renamed)
    assert [device[0] for device in written[:4]] == ["Npa_1", "Npb_1", "Npa_2", "Npb_2"]
    assert written[0][3] == written[1][1] == "xp_1" and written[2][3] == "xp_2"


def test_shared_rail_is_no_stack():
    written = devices(mismatch.expanded(MERGED, ["blk"]))
    mirrors = [device for device in written if device[0].startswith("Nmirror")]
    assert [device[1:5] for device in mirrors] == [["out", "bias", "vss", "vss"]] * 4
    assert [device[0] for device in written[6:8]] == ["Nna_1", "Nna_2"]


# ---- offsets ----------------------------------------------------------------------

def test_each_instance_gets_its_own_value_in_draw_order():
    text, values = mismatch.apply_mismatch(MERGED, ["blk"], 11, 0.02)
    assert len(values) == 20 and len(set(values)) == 20
    assert np.allclose(offsets(text), values, rtol=1e-5)
    assert np.array_equal(values, np.random.default_rng(11).normal(0.0, 0.02, 20))
    assert "$ three stacks" in text and "N9 a b 0 0 nmos_lvt L=20n nfin=1 m=2" in text


def test_merged_and_unmerged_netlists_draw_the_same_offsets():
    merged, _ = mismatch.apply_mismatch(MERGED, ["blk"], 5, 0.02)
    unmerged, _ = mismatch.apply_mismatch(UNMERGED, ["blk"], 5, 0.02)
    assert offsets(merged) == offsets(unmerged)


def test_same_seed_same_values_other_seed_other_values():
    first, _ = mismatch.apply_mismatch(MERGED, ["blk"], 7, 0.02)
    again, _ = mismatch.apply_mismatch(first, ["blk"], 7, 0.02)
    other, _ = mismatch.apply_mismatch(MERGED, ["blk"], 8, 0.02)
    assert first == again
    assert all(a != b for a, b in zip(offsets(first), offsets(other)))


def test_device_filter_keeps_the_share_of_the_full_seed():
    every, _ = mismatch.apply_mismatch(MERGED, ["blk"], 3, 0.02)
    part, values = mismatch.apply_mismatch(MERGED, ["blk"], 3, 0.02, r"Nna")
    assert len(values) == 2
    full = dict(re.findall(r"^(Nna_\d) .*delvtrand=(\S+)", every, re.M))
    assert dict(re.findall(r"^(\S+) .*delvtrand=(\S+)", part, re.M)) == full


# ---- bad input -------------------------------------------------------------------

@pytest.mark.parametrize("value", ["0", "2.5", "x", "-1", "{n}"])
def test_garbled_multiplier_fails(value):
    with pytest.raises(MismatchError, match="m="):
        mismatch.apply_mismatch(MERGED.replace("nfin=2 m=2", f"nfin=2 m={value}"), ["blk"], 1, 0.02)


def test_second_multiplier_fails():
    with pytest.raises(MismatchError):
        mismatch.expanded(MERGED.replace("nfin=2 m=2", "nfin=2 m=2 m=3"), ["blk"])


@pytest.mark.parametrize("text, names", [
    (MERGED, ["absent"]),
    (MERGED.replace(".ends blk", ""), ["blk"]),
    (MERGED + MERGED, ["blk"]),
    (".subckt blk a b\nCw a b {1f*cscale}\n.ends blk\n", ["blk"]),
])
def test_missing_subcircuit_or_device_fails(text, names):
    with pytest.raises(MismatchError):
        mismatch.apply_mismatch(text, names, 1, 0.02)


def test_filter_without_a_match_fails():
    with pytest.raises(MismatchError, match="no transistor"):
        mismatch.apply_mismatch(MERGED, ["blk"], 1, 0.02, r"Ncore\d")


def test_merged_midpoints_name_their_copies():
    assert mismatch.node_copies(MERGED, ["blk"]) == {"xp": ["xp_1", "xp_2", "xp_3"],
                                                    "xs": ["xs_1", "xs_2", "xs_3", "xs_4"]}
    assert mismatch.node_copies(UNMERGED, ["blk"]) == {}
