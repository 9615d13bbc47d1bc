"""pair_sweep and bias_z figures from hand-written wrdata files."""

import math

import pytest

from arlo_bank.measure import MeasureError, bias_z, pair_sweep
from arlo_bank.measure.__main__ import main
from arlo_bank.measure.bias import OP_FILE, PORTS
from arlo_bank.measure.pair import SWEEP_FILE

F_Q = 200e6
SWEEP_HEADER = " frequency itail_a v_tail_v v(p) v(p) v(n) v(n) i(vp) i(vp) i(vn) i(vn)"


def number_line(values):
    return " " + " ".join(f"{value: .10e}" for value in values)


def sweep_row(current, y_diff, v_tail=0.4, f=F_Q):
    """A row with 1 V between P and N, so that (i(vn) - i(vp)) / 2 = y_diff."""
    return number_line([f, current, v_tail, 0.5, 0.0, -0.5, 0.0, -y_diff.real, -y_diff.imag, y_diff.real, y_diff.imag])


def write_sweep(folder, lines):
    (folder / SWEEP_FILE).write_text("\n".join([SWEEP_HEADER, *lines]) + "\n")
    return folder


def y_of(g_ms, c_ff, f=F_Q):
    return complex(g_ms * 1e-3, 2 * math.pi * f * c_ff * 1e-15)


def test_per_side_is_twice_the_differential_admittance(tmp_path):
    # 1 mS + jw 50 fF between P and N: 2 mS and 100 fF per side
    write_sweep(tmp_path, [sweep_row(1e-4, y_of(1.0, 50.0), 0.53), sweep_row(2e-4, y_of(-2.5, -20.0), 0.50)])
    rows = pair_sweep(tmp_path, F_Q)
    assert [list(row) for row in rows] == [["itail_ma", "g_side_ms", "c_side_ff", "v_tail_v"]] * 2
    assert [row["itail_ma"] for row in rows] == pytest.approx([0.1, 0.2])
    assert rows[0]["g_side_ms"] == pytest.approx(2.0, rel=1e-9)
    assert rows[0]["c_side_ff"] == pytest.approx(100.0, rel=1e-9)
    assert rows[1]["g_side_ms"] == pytest.approx(-5.0, rel=1e-9)
    assert rows[1]["c_side_ff"] == pytest.approx(-40.0, rel=1e-9)
    assert [row["v_tail_v"] for row in rows] == [0.53, 0.50]
    assert pair_sweep(tmp_path) == rows


@pytest.mark.parametrize("lines, message", [
    (None, "no such file"),
    ([sweep_row(1e-4, y_of(1, 50)), " 2.0e8 2.0e-4 0.4 0.5 0 -0.5 0 x 0 0.001 0"], "not all numbers"),
    ([sweep_row(1e-4, y_of(1, 50)), sweep_row(2e-4, y_of(1, 50))[:-40]], "columns where the header"),
    ([sweep_row(1e-4, y_of(1, 50)), sweep_row(3e-4, y_of(1, 50)), sweep_row(2e-4, y_of(1, 50))], "not a rising sweep"),
    ([sweep_row(1e-4, y_of(1, 50)), sweep_row(1e-4, y_of(1, 50))], "not a rising sweep"),
    ([sweep_row(1e-4, y_of(1, 50)), sweep_row(2e-4, y_of(1, 50), f=100e6)], "not at 2e\\+08 Hz"),
])
def test_a_bad_sweep_raises(tmp_path, lines, message):
    if lines is not None:
        write_sweep(tmp_path, lines)
    with pytest.raises(MeasureError, match=message):
        pair_sweep(tmp_path, F_Q)


def test_every_row_must_be_at_f_q(tmp_path):
    write_sweep(tmp_path, [sweep_row(1e-4, y_of(1, 50), f=100e6)])
    with pytest.raises(MeasureError, match="not at 2e\\+08 Hz"):
        pair_sweep(tmp_path, F_Q)


F_BIAS = 1e6
# port: (R in ohm, C in F), each a series RC; the on unit's VOFF a resistor alone
LOADS = {"voff_on": (250e3, None), "voff_off": (250e3, 2.7e-12), "vbias": (11.5e3, 17.5e-12), "vg": (25e3, 1.34e-12)}


def write_bias(folder, loads=LOADS, current_ua=4.3):
    for port, (r, c) in loads.items():
        name, source = PORTS[port]
        z = r + (1 / (1j * 2 * math.pi * F_BIAS * c) if c else 0)
        current = -1 / z  # into the source's + node
        header = f" frequency v({source}) v({source}) i({source}) i({source})"
        (folder / name).write_text(f"{header}\n{number_line([F_BIAS, 1.0, 0.0, current.real, current.imag])}\n")
    (folder / OP_FILE).write_text(f" voff_v i_voff_on_ua\n{number_line([1.08, current_ua])}\n")
    return folder


def test_series_rc_comes_back(tmp_path):
    figures = bias_z(write_bias(tmp_path))
    for port, (r, c) in LOADS.items():
        assert figures[f"{port}_r_kohm"] == pytest.approx(r / 1e3, rel=1e-8)
        if c is None:
            assert f"{port}_c_pf" not in figures
            continue
        assert figures[f"{port}_c_pf"] == pytest.approx(c * 1e12, rel=1e-8)
        assert figures[f"{port}_tau_ns"] == pytest.approx(r * c * 1e9, rel=1e-8)
    assert figures["i_voff_on_ua"] == 4.3


@pytest.mark.parametrize("port", ["voff_off", "vg", "op"])
def test_a_missing_or_garbled_bias_file_raises(tmp_path, port):
    write_bias(tmp_path)
    path = tmp_path / (OP_FILE if port == "op" else PORTS[port][0])
    text = path.read_text()
    path.unlink()
    with pytest.raises(MeasureError, match="no such file"):
        bias_z(tmp_path)
    path.write_text(text.rstrip().rsplit(" ", 1)[0] + " 4.3q-6\n")
    with pytest.raises(MeasureError, match="not all numbers"):
        bias_z(tmp_path)


def test_an_inductive_bias_port_raises(tmp_path):
    write_bias(tmp_path, LOADS | {"vbias": (11.5e3, -17.5e-12)})
    with pytest.raises(MeasureError, match="not capacitive"):
        bias_z(tmp_path)


def test_the_post_step_prints_both(tmp_path, capsys):
    write_sweep(tmp_path, [sweep_row(1e-4, y_of(1.0, 50.0), 0.53), sweep_row(3e-3, y_of(-4.0, -30.0), 0.28)])
    write_bias(tmp_path)
    assert main(["pair_sweep", str(tmp_path), "--f-q", "200meg"]) == 0
    assert main(["bias_z", str(tmp_path), "--f-q", "200meg"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["g_side_ms_hi"]) == pytest.approx(-8.0)
    assert float(printed["v_tail_v_lo"]) == pytest.approx(0.53)
    assert float(printed["vbias_r_kohm"]) == pytest.approx(11.5)
