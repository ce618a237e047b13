"""Clamp bench series-resistor measurement tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "clamp.spice"
START = "* current and power in each series resistor"
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$", re.M)

# Each line's resistor is a head and a body in series, like the kit's res_high_po, driven by a
# triangle of 100 ns from 1 us. Its energy is V^2 T / (3 R).
FIXTURE = """* clamp series resistor fixture
.subckt res r0 r1 b body=900
rhead r0 rb 100
rbody rb r1 {{body}}
.ends res
.subckt clamp cp cn
{resistors}
.ends clamp
.subckt top cp cn
xclamp cp cn clamp
.ends top
xdut cp cn top
vp cp 0 pwl(0 0 1u 0 1.05u {volts_p} 1.1u 0)
vn cn 0 pwl(0 0 1u 0 1.05u {volts_n} 1.1u 0)
{saves}
.tran 1n 3u
.control
option numdgt=8
run
{measures}
.endc
.end
"""


def bench_block():
    """The bench's series-resistor saves and measurements, which must be there."""
    text = BENCH.read_text()
    saves = [line for line in text.splitlines() if line.startswith(".save") and ".xr1" in line]
    if START not in text or len(saves) != 2:
        raise AssertionError(f"{BENCH} has no series-resistor measurement")
    block = text[text.index(START):text.index(".endc")]
    measures = [line for line in block.splitlines() if not line.startswith("print gate_high")]
    return "\n".join(saves), "\n".join(measures)


def simulate(tmp_path, volts_p, body_p, volts_n, body_n, lines=("p", "n")):
    saves, measures = bench_block()
    resistors = {"p": f"xr1p cp 0 0 res body={body_p}", "n": f"xr1n cn 0 0 res body={body_n}"}
    deck = FIXTURE.format(resistors="\n".join(resistors[line] for line in lines), volts_p=volts_p,
                          volts_n=volts_n, saves=saves, measures=measures)
    (tmp_path / "fixture.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    print(f"running ngspice on the fixture, lines {', '.join(lines)}", flush=True)
    done = subprocess.run(["ngspice", "-b", "fixture.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL, env=environment)
    figures = {}
    for match in PRINTED.finditer(done.stdout):
        figures[match["name"]] = float(match["value"])
    return figures, done.stdout + done.stderr


# 10 V over 1 kOhm on one line and -6 V over 500 Ohm on the other, in both places
@pytest.mark.parametrize("swap", [False, True])
def test_series_figures_of_a_known_drive(tmp_path, swap):
    first, second = ("p", "n") if not swap else ("n", "p")
    drive = {first: (10, 900), second: (-6, 400)}
    figures, log = simulate(tmp_path, *drive["p"], *drive["n"])
    assert "line_ma" in figures, log

    assert figures[f"line_{first}_ma"] == pytest.approx(10.0, rel=1e-3)
    assert figures[f"line_{second}_ma"] == pytest.approx(12.0, rel=1e-3)
    assert figures[f"res_{first}_peak_mw"] == pytest.approx(100.0, rel=1e-3)
    assert figures[f"res_{second}_peak_mw"] == pytest.approx(72.0, rel=1e-3)
    assert figures[f"res_{first}_energy_nj"] == pytest.approx(10.0 / 3, rel=1e-2)
    assert figures[f"res_{second}_energy_nj"] == pytest.approx(2.4, rel=1e-2)

    # the larger line is picked for each figure on its own
    assert figures["line_ma"] == pytest.approx(12.0, rel=1e-3)
    assert figures["res_peak_mw"] == pytest.approx(100.0, rel=1e-3)
    assert figures["res_energy_nj"] == pytest.approx(10.0 / 3, rel=1e-2)


def test_missing_resistor_prints_no_figure(tmp_path):
    figures, log = simulate(tmp_path, 10, 900, -6, 400, lines=("p",))
    assert "no such vector as 'line_n'" in log
    for name in ("line_n_ma", "line_ma", "res_n_peak_mw", "res_peak_mw", "res_n_energy_nj", "res_energy_nj"):
        assert name not in figures, log
