"""Coil protection leaf bench measurement tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "clamp_leaf.spice"
START = "* gates against the rails"
PRINTED = re.compile(r"^(?P<name>\w+)\s+=\s+(?P<value>\S+)", re.M)

# Gates, pins and the rails' clamp currents are driven directly: vdd takes in 2 mA and vss gives
# out 1.5 mA at the peak.
FIXTURE = """* clamp leaf fixture
vdd vdd 0 1.62
vss vss 0 0
iinto 0 vdd pwl(0 0 1u 0 1.2u 2m 1.4u 0)
ifrom vss 0 pwl(0 0 1u 0 1.3u 1.5m 1.6u 0)
vgp gp 0 pwl(0 1 1u 1 1.5u {gate_p} 2u 1)
{gate_n_source}
vcp cp 0 pwl(0 1 1u 1 1.05u 9.5 1.1u 1)
vcn cn 0 pwl(0 1 1u 1 1.05u -7.5 1.1u 1)
{saves}
.tran 2n 3u
.control
option numdgt=8
run
{measures}
.endc
.end
"""


def bench_block():
    text = BENCH.read_text()
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    if START not in text or not saves:
        raise AssertionError(f"{BENCH} has no gate measurement")
    return "\n".join(saves), text[text.index(START):text.index(".endc")]


def simulate(tmp_path, gate_p=1.9, gate_n=-0.2, with_gate_n=True):
    saves, measures = bench_block()
    gate_n_source = f"vgn gn 0 pwl(0 1 1u 1 1.5u {gate_n} 2u 1)" if with_gate_n else ""
    deck = FIXTURE.format(gate_p=gate_p, gate_n_source=gate_n_source, saves=saves, measures=measures)
    (tmp_path / "fixture.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    print(f"running ngspice on the leaf fixture, gates {gate_p} and {gate_n} V", flush=True)
    done = subprocess.run(["ngspice", "-b", "fixture.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL, env=environment)
    figures = {match["name"]: float(match["value"]) for match in PRINTED.finditer(done.stdout)}
    return figures, done.stdout + done.stderr


# vdd + 0.3 V is 1.92 V at 1.62 V
@pytest.mark.parametrize("gate_p,gate_n", [(1.82, -0.25), (-0.25, 1.82), (1.87, -0.1), (-0.1, 1.87)])
def test_margin_is_the_worse_of_both_gates_and_rails(tmp_path, gate_p, gate_n):
    figures, log = simulate(tmp_path, gate_p, gate_n)
    expected = 1000 * min(1.92 - max(gate_p, gate_n), min(gate_p, gate_n) + 0.3)
    assert figures["gate_margin_mv"] == pytest.approx(expected, abs=0.5), log


def test_rail_currents_keep_their_directions(tmp_path):
    figures, log = simulate(tmp_path)
    assert figures["vdd_clamp_ma"] == pytest.approx(2.0, rel=1e-3), log
    assert figures["vss_clamp_ma"] == pytest.approx(1.5, rel=1e-3), log
    assert figures["emf_peak"] == pytest.approx(17.0, rel=1e-3), log


def test_missing_gate_prints_no_margin(tmp_path):
    figures, log = simulate(tmp_path, with_gate_n=False)
    assert "v(gn)" in log
    assert "gate_margin_mv" not in figures, log
