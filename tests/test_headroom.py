import pytest

from benches.headroom import NetlistError, flatten, locate, read_subckts

SCHEMATIC = """* hierarchical
.subckt leaf vdd vss in out
xmn out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmt tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xmb bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
.subckt block vdd vss in out
xleaf vdd vss in out leaf
.ends
.subckt top vdd vss in out
xcore vdd vss in out block
.ends
"""

# a flat block as an extraction writes it, devices renumbered, drain and source swapped on one
EXTRACTED = """* flat
.subckt block vdd vss in out
X0 xleaf_bias xleaf_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X1 xleaf_tail in out vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 xleaf_tail xleaf_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
C0 out vss 1f
.ends
"""


def netlists(tmp_path):
    schematic = tmp_path / "schematic.spice"
    extracted = tmp_path / "extracted.spice"
    schematic.write_text(SCHEMATIC)
    extracted.write_text(EXTRACTED)
    return schematic, extracted


def test_devices_found_in_a_flat_extraction(tmp_path):
    schematic, extracted = netlists(tmp_path)
    reference = flatten(read_subckts([schematic]), "top")
    simulated = flatten(read_subckts([extracted, schematic]), "top")
    found = locate(reference, simulated, {"xcore.xleaf": "mn mt"})
    assert found == {"xleaf_mn": ("xcore.x1", "sky130_fd_pr__nfet_01v8"),
                     "xleaf_mt": ("xcore.x2", "sky130_fd_pr__nfet_01v8")}


def test_devices_found_in_the_schematic_itself(tmp_path):
    schematic, _ = netlists(tmp_path)
    reference = flatten(read_subckts([schematic]), "top")
    found = locate(reference, reference, {"xcore.xleaf": "mt"})
    assert found == {"xleaf_mt": ("xcore.xleaf.xmt", "sky130_fd_pr__nfet_01v8")}


def test_a_device_missing_from_the_layout_fails(tmp_path):
    schematic, extracted = netlists(tmp_path)
    reference = flatten(read_subckts([schematic]), "top")
    broken = tmp_path / "broken.spice"
    broken.write_text(EXTRACTED.replace("X2 xleaf_tail xleaf_bias", "X2 xleaf_tail in"))
    simulated = flatten(read_subckts([broken, schematic]), "top")
    with pytest.raises(NetlistError):
        locate(reference, simulated, {"xcore.xleaf": "mt"})


def test_an_unknown_schematic_device_fails(tmp_path):
    schematic, _ = netlists(tmp_path)
    reference = flatten(read_subckts([schematic]), "top")
    with pytest.raises(NetlistError):
        locate(reference, reference, {"xcore.xleaf": "mq"})


def _record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_margins_keep_each_device_smallest_over_both_records(tmp_path):
    from benches.headroom import margins, smallest
    _record(tmp_path / "dc.txt", ["v-sweep", "sat_a", "sat_b"], [[0, 0.20, 0.09], [1, 0.15, 0.30]])
    _record(tmp_path / "tran.txt", ["time", "sat_a", "sat_b"], [[0, 0.12, 0.08], [1e-6, 0.40, 0.50]])
    found = margins(tmp_path, ("dc.txt", "tran.txt"))
    assert found == pytest.approx({"sat_a": 0.12, "sat_b": 0.08})
    assert smallest(tmp_path, ("dc.txt", "tran.txt")) == pytest.approx((0.08, "sat_b"))
    assert smallest(tmp_path, ("tran.txt", "dc.txt")) == pytest.approx((0.08, "sat_b"))


def test_margins_of_a_missing_record_fail(tmp_path):
    from benches.headroom import margins
    from trim.wrdata import RecordError
    with pytest.raises(RecordError):
        margins(tmp_path, ("absent.txt",))
