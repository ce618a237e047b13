"""Clamp bench measurement tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "clamp.spice"
START = "* gates of the coil input pair against the rails"
PRINTED = re.compile(r"^(?P<name>\w+)\s+=\s+(?P<value>\S+)", re.M)

# The coil is the fixture's own 10 Ohm and 10 pF, driven by a triangle of volts_drive over 2 us from
# 1 us, into two series resistors and a resistor across the lines. The gates and the supply's load
# are driven directly. A triangle of peak current I in a resistor R leaves an energy of I^2 R T / 3.
FIXTURE = """* clamp bench fixture
.subckt coil cp cn
vdrive na cn pwl(0 0 1u 0 2u {volts_drive} 3u 0)
rcoil cp na 10
ccoil cp cn 10p
.ends coil
.subckt clamp cp cn gp gn
{resistors}
rx ap {return_node} {across}
vgp gp 0 pwl(0 1 1u 1 1.5u {gate_p} 2u 1)
vgn gn 0 pwl(0 1 1u 1 1.5u {gate_n} 2u 1)
.ends clamp
.subckt top cp cn
xclamp cp cn gp gn clamp
.ends top
xcoil cp cn coil
rground cn 0 1meg
xdut cp cn top
vdd vdd 0 1.8
rload vdd 0 1k
iload vdd 0 pwl(0 0 1u 0 1.1u 2m 1.5u 2m 1.6u -1m 2.5u -1m 2.6u 0)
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
    """The bench's saves and measurements, which must be there."""
    text = BENCH.read_text()
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    if START not in text or not any("rcoil" in line for line in saves):
        raise AssertionError(f"{BENCH} has no clamp measurement")
    return "\n".join(saves), text[text.index(START):text.index(".endc")]


def simulate(tmp_path, volts_drive=10.0, series_p=900, series_n=400, across=690, gate_p=1.9, gate_n=-0.2,
             lines=("p", "n")):
    saves, measures = bench_block()
    resistors = {"p": f"r1p cp ap {series_p}", "n": f"r1n cn an {series_n}"}
    deck = FIXTURE.format(resistors="\n".join(resistors[line] for line in lines), across=across,
                          return_node="an" if "n" in lines else "cn",
                          volts_drive=volts_drive, gate_p=gate_p, gate_n=gate_n, saves=saves, measures=measures)
    (tmp_path / "fixture.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    print(f"running ngspice on the clamp fixture, drive {volts_drive} V, lines {', '.join(lines)}", flush=True)
    done = subprocess.run(["ngspice", "-b", "fixture.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL, env=environment)
    figures = {match["name"]: float(match["value"]) for match in PRINTED.finditer(done.stdout)}
    return figures, done.stdout + done.stderr


# 10 V into 2 kOhm of loop gives 5 mA, with 900 Ohm on one line and 400 Ohm on the other
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("volts_drive", [10.0, -10.0])
def test_line_figures_of_a_known_drive(tmp_path, swap, volts_drive):
    first, second = ("p", "n") if not swap else ("n", "p")
    series = {first: 900, second: 400}
    figures, log = simulate(tmp_path, volts_drive, series_p=series["p"], series_n=series["n"])
    assert "line_ma" in figures, log

    assert figures["line_ma"] == pytest.approx(5.0, rel=2e-3)
    assert figures[f"res_{first}_peak_mw"] == pytest.approx(22.5, rel=4e-3)
    assert figures[f"res_{second}_peak_mw"] == pytest.approx(10.0, rel=4e-3)
    assert figures[f"res_{first}_energy_nj"] == pytest.approx(15.0, rel=1e-2)
    assert figures[f"res_{second}_energy_nj"] == pytest.approx(20.0 / 3, rel=1e-2)
    assert figures["emf_peak"] == pytest.approx(9.95, rel=2e-3)

    # the larger resistor's figures are picked, whichever line it is on
    assert figures["res_peak_mw"] == pytest.approx(22.5, rel=4e-3)
    assert figures["res_energy_nj"] == pytest.approx(15.0, rel=1e-2)


# gates 0.1 V above vdd + 0.3 V and 0.1 V above vss - 0.3 V leave 100 mV either way
@pytest.mark.parametrize("gate_p,gate_n", [(2.0, -0.1), (-0.1, 2.0), (1.9, -0.25), (-0.25, 1.9)])
def test_gate_margin_is_the_worse_of_both_gates_and_rails(tmp_path, gate_p, gate_n):
    figures, log = simulate(tmp_path, gate_p=gate_p, gate_n=gate_n)
    expected = 1000 * min(2.1 - max(gate_p, gate_n), min(gate_p, gate_n) + 0.3)
    assert figures["gate_margin_mv"] == pytest.approx(expected, abs=0.5), log
    assert figures["gate_high"] == pytest.approx(max(gate_p, gate_n), abs=1e-4)
    assert figures["gate_low"] == pytest.approx(min(gate_p, gate_n), abs=1e-4)


def test_supply_rise_and_fall_are_taken_from_the_level_before_the_edge(tmp_path):
    figures, log = simulate(tmp_path)
    assert figures["supply_rise_ma"] == pytest.approx(2.0, rel=1e-3), log
    assert figures["supply_fall_ma"] == pytest.approx(1.0, rel=1e-3), log


def test_missing_line_prints_no_figure(tmp_path):
    figures, log = simulate(tmp_path, lines=("p",))
    assert "xdut.xclamp.an" in log
    for name in ("line_ma", "res_n_peak_mw", "res_peak_mw", "res_n_energy_nj", "res_energy_nj"):
        assert name not in figures, log
