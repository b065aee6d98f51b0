# ============================================================================
# test_pi.py  Pi reduction against an exact RC two-port
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numbat_vref import pi  # noqa: E402

CASES = ROOT / "tests" / "cases"

# ---- exact pi network ----
# Series 1 kohm, port 1 shunt 1 pF with 1 uS, port 2 shunt 3 pF.
R_SERIES = 1e3
C_1 = 1e-12
G_1 = 1e-6
C_2 = 3e-12
FREQUENCY = np.logspace(3, 9, 61)


def exact_y(frequency):
    omega = 2 * np.pi * frequency
    y_s = np.full(frequency.shape, 1 / R_SERIES, dtype=complex)
    y_p1 = G_1 + 1j * omega * C_1
    y_p2 = 1j * omega * C_2
    return y_s + y_p1, -y_s, -y_s, y_s + y_p2


def write_y(path, frequency, y11, y12, y21, y22, order=("y11", "y12", "y21", "y22")):
    values = {"y11": y11, "y12": y12, "y21": y21, "y22": y22}
    header = "frequency " + " ".join(f"{name} {name}" for name in order)
    rows = []
    for k, f in enumerate(frequency):
        fields = [f"{f:.15e}"]
        for name in order:
            fields += [f"{values[name][k].real:.15e}", f"{values[name][k].imag:.15e}"]
        rows.append(" ".join(fields))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.fixture
def forward_file(tmp_path):
    return write_y(tmp_path / "forward.txt", FREQUENCY, *exact_y(FREQUENCY))


@pytest.fixture
def swapped_file(tmp_path):
    y11, y12, y21, y22 = exact_y(FREQUENCY)
    return write_y(tmp_path / "swapped.txt", FREQUENCY, y22, y21, y12, y11)


# ---- reduction ----

def test_pi_elements_match_exact_network(forward_file):
    model = pi.reduce_pi(pi.read_y(forward_file))
    np.testing.assert_allclose(model.r_series, R_SERIES, rtol=1e-9)
    np.testing.assert_allclose(model.c_p1, C_1, rtol=1e-9)
    np.testing.assert_allclose(model.c_p2, C_2, rtol=1e-9)
    np.testing.assert_allclose(model.g_p1, G_1, rtol=1e-6)
    np.testing.assert_allclose(model.g_p2, 0, atol=1e-15)


def test_swapped_ports_swap_the_shunts(swapped_file):
    model = pi.reduce_pi(pi.read_y(swapped_file))
    np.testing.assert_allclose(model.r_series, R_SERIES, rtol=1e-9)
    np.testing.assert_allclose(model.c_p1, C_2, rtol=1e-9)
    np.testing.assert_allclose(model.c_p2, C_1, rtol=1e-9)
    np.testing.assert_allclose(model.g_p2, G_1, rtol=1e-6)


def test_column_order_follows_header(tmp_path):
    path = write_y(tmp_path / "reordered.txt", FREQUENCY, *exact_y(FREQUENCY), order=("y22", "y21", "y12", "y11"))
    model = pi.reduce_pi(pi.read_y(path))
    np.testing.assert_allclose(model.c_p1, C_1, rtol=1e-9)
    np.testing.assert_allclose(model.c_p2, C_2, rtol=1e-9)


def test_capacitance_from_y11(forward_file):
    # With port 2 shorted, Y11 = G + jB and C(f) = (G^2 + B^2) / (omega B).
    model = pi.reduce_pi(pi.read_y(forward_file))
    omega = 2 * np.pi * FREQUENCY
    conductance = 1 / R_SERIES + G_1
    susceptance = omega * C_1
    expected = (conductance**2 + susceptance**2) / (omega * susceptance)
    np.testing.assert_allclose(model.c_f, expected, rtol=1e-9)


def test_capacitance_of_a_plain_capacitor(tmp_path):
    omega = 2 * np.pi * FREQUENCY
    y11 = 1j * omega * C_2
    zero = np.zeros_like(y11)
    path = write_y(tmp_path / "cap.txt", FREQUENCY, y11, zero, zero, y11)
    model = pi.reduce_pi(pi.read_y(path))
    np.testing.assert_allclose(model.c_f, C_2, rtol=1e-9)


# ---- lumped fit and subcircuit ----

def test_lumped_fit_picks_nearest_point(forward_file):
    fit = pi.lumped(pi.reduce_pi(pi.read_y(forward_file)), 1.1e6)
    assert fit.frequency == pytest.approx(1e6)
    assert fit.r_series == pytest.approx(R_SERIES, rel=1e-9)
    assert fit.c_p1 == pytest.approx(C_1, rel=1e-9)
    assert fit.c_p2 == pytest.approx(C_2, rel=1e-9)


def test_fit_outside_file_fails(forward_file):
    with pytest.raises(pi.PiError, match="outside"):
        pi.lumped(pi.reduce_pi(pi.read_y(forward_file)), 10e9)


def test_sign_error_is_refused(tmp_path):
    y11, y12, y21, y22 = exact_y(FREQUENCY)
    path = write_y(tmp_path / "sign.txt", FREQUENCY, y11, -y12, -y21, y22)
    with pytest.raises(pi.PiError, match="non-physical"):
        pi.lumped(pi.reduce_pi(pi.read_y(path)))


def test_command_writes_subckt(forward_file, tmp_path):
    out = tmp_path / "route_pi.spice"
    assert pi.main([str(forward_file), str(out)]) == 0
    elements = {}
    for line in out.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("rs", "cp1", "cp2"):
            elements[fields[0]] = (fields[1], fields[2], float(fields[3]))
    assert ".subckt route_pi a b vss" in out.read_text()
    assert elements["rs"][:2] == ("a", "b")
    assert elements["rs"][2] == pytest.approx(R_SERIES, rel=1e-8)
    assert elements["cp1"][:2] == ("a", "vss")
    assert elements["cp1"][2] == pytest.approx(C_1, rel=1e-8)
    assert elements["cp2"][:2] == ("b", "vss")
    assert elements["cp2"][2] == pytest.approx(C_2, rel=1e-8)


# ---- bad input ----

def run_command(*args):
    return subprocess.run(
        [sys.executable, "-m", "numbat_vref.pi", *args], cwd=ROOT, capture_output=True, text=True
    )


def test_garbled_file_fails_with_line(tmp_path):
    result = run_command(str(CASES / "pi_garbled.txt"), str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert "pi_garbled.txt:4:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails_with_name(tmp_path):
    missing = tmp_path / "no_such_y.txt"
    result = run_command(str(missing), str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert "no_such_y.txt" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_short_row_fails_with_line(tmp_path):
    path = write_y(tmp_path / "short.txt", FREQUENCY[:3], *(y[:3] for y in exact_y(FREQUENCY[:3])))
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pi.PiError, match=r"short\.txt:3: expected 9 numbers, found 8"):
        pi.read_y(path)


def test_header_without_y_names_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text("frequency a a b b c c d d\n1e3 1 0 1 0 1 0 1 0\n")
    with pytest.raises(pi.PiError, match=r"header\.txt:1:"):
        pi.read_y(path)
