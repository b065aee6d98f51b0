# ============================================================================
# pi.py  Pi model of a two-port from its Y parameters
# ============================================================================
"""Reduce a two-port's Y parameters to a pi model and write it as a load.

    y_s  = -Y12           series element
    y_p1 = Y11 + Y12      shunt at port 1
    y_p2 = Y22 + Y12      shunt at port 2
    C(f) = -1 / (2 pi f Im(1/Y11))
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PORT_NAMES = ("y11", "y12", "y21", "y22")
DEFAULT_FIT_HZ = 1e6


class PiError(Exception):
    """A Y file that can't be read or reduced."""


@dataclass(frozen=True)
class YData:
    frequency: np.ndarray
    y11: np.ndarray
    y12: np.ndarray
    y21: np.ndarray
    y22: np.ndarray


@dataclass(frozen=True)
class PiModel:
    frequency: np.ndarray
    y_s: np.ndarray
    y_p1: np.ndarray
    y_p2: np.ndarray
    c_f: np.ndarray

    @property
    def omega(self):
        return 2 * np.pi * self.frequency

    @property
    def r_series(self):
        return np.real(1 / self.y_s)

    @property
    def c_p1(self):
        return np.imag(self.y_p1) / self.omega

    @property
    def c_p2(self):
        return np.imag(self.y_p2) / self.omega

    @property
    def g_p1(self):
        return np.real(self.y_p1)

    @property
    def g_p2(self):
        return np.real(self.y_p2)


@dataclass(frozen=True)
class LumpedPi:
    frequency: float
    r_series: float
    c_p1: float
    c_p2: float


# ---- Y file ----------------------------------------------------------------

def read_y(path):
    """Read an ngspice wrdata file: a header, then frequency and re/im pairs.

    The header names each complex column twice (real, imaginary), for
    example "frequency y11 y11 y12 y12 y21 y21 y22 y22"; the column order
    follows the header.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PiError(f"{path}: cannot read Y file ({error.strerror})") from None

    lines = text.splitlines()
    header_number, header = _first_content_line(lines, path)
    names = header.split()
    if not names or names[0].lower() != "frequency":
        raise PiError(f"{path}:{header_number}: header must start with 'frequency'")
    pairs = names[1:]
    if len(pairs) != 2 * len(PORT_NAMES) or any(
        pairs[2 * k].lower() != pairs[2 * k + 1].lower() for k in range(len(PORT_NAMES))
    ):
        raise PiError(f"{path}:{header_number}: header must name y11 y12 y21 y22, each as a re/im pair")
    order = [pairs[2 * k].lower() for k in range(len(PORT_NAMES))]
    if sorted(order) != sorted(PORT_NAMES):
        raise PiError(f"{path}:{header_number}: header must name y11 y12 y21 y22 once each")

    columns = 1 + 2 * len(PORT_NAMES)
    rows = []
    for number, line in enumerate(lines[header_number:], start=header_number + 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise PiError(f"{path}:{number}: expected {columns} numbers, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PiError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(values)):
            raise PiError(f"{path}:{number}: value is not finite")
        if values[0] <= 0 or (rows and values[0] <= rows[-1][0]):
            raise PiError(f"{path}:{number}: frequency must be positive and rising")
        rows.append(values)
    if not rows:
        raise PiError(f"{path}: no data rows")

    data = np.array(rows)
    ports = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(order)}
    return YData(frequency=data[:, 0], **ports)


def _first_content_line(lines, path):
    for number, line in enumerate(lines, start=1):
        if line.strip():
            return number, line
    raise PiError(f"{path}: empty Y file")


# ---- reduction -------------------------------------------------------------

def reduce_pi(y):
    """Pi elements and C(f) at every frequency of the file."""
    with np.errstate(divide="ignore", invalid="ignore"):
        c_f = -1 / (2 * np.pi * y.frequency * np.imag(1 / y.y11))
    return PiModel(
        frequency=y.frequency,
        y_s=-y.y12,
        y_p1=y.y11 + y.y12,
        y_p2=y.y22 + y.y12,
        c_f=c_f,
    )


def lumped(model, fit_hz=DEFAULT_FIT_HZ):
    """R_series, C_p1 and C_p2 at the file's point nearest fit_hz."""
    low, high = model.frequency[0], model.frequency[-1]
    if not low <= fit_hz <= high:
        raise PiError(f"fit frequency {fit_hz:g} Hz is outside the file's {low:g} to {high:g} Hz")
    index = int(np.argmin(np.abs(np.log(model.frequency / fit_hz))))
    fit = LumpedPi(
        frequency=float(model.frequency[index]),
        r_series=float(model.r_series[index]),
        c_p1=float(model.c_p1[index]),
        c_p2=float(model.c_p2[index]),
    )
    # A negative element means swapped ports or a wrong sign in the file.
    if fit.r_series <= 0 or fit.c_p1 < 0 or fit.c_p2 < 0:
        raise PiError(
            f"non-physical pi at {fit.frequency:g} Hz: R_series {fit.r_series:g} ohm, "
            f"C_p1 {fit.c_p1:g} F, C_p2 {fit.c_p2:g} F"
        )
    return fit


# ---- outputs ---------------------------------------------------------------

def write_subckt(fit, path, name="route_pi", source=""):
    rule = "* " + "=" * 76
    lines = [
        rule,
        f"* {Path(path).name} -- pi load reduced from Y parameters",
        rule,
        f"* Lumped at {fit.frequency:.6g} Hz{' from ' + source if source else ''}.",
        "",
        f".subckt {name} a b vss",
        f"rs     a     b     {fit.r_series:.9g}",
        f"cp1    a     vss   {fit.c_p1:.9g}",
        f"cp2    b     vss   {fit.c_p2:.9g}",
        f".ends {name}",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def write_table(model, path):
    header = "frequency_hz r_series_ohm c_p1_f c_p2_f g_p1_s g_p2_s c_f_f"
    table = np.column_stack(
        [model.frequency, model.r_series, model.c_p1, model.c_p2, model.g_p1, model.g_p2, model.c_f]
    )
    np.savetxt(path, table, fmt="%.9e", header=header, comments="# ")


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m numbat_vref.pi", description="pi model from Y parameters")
    parser.add_argument("yfile", help="ngspice wrdata file of y11 y12 y21 y22")
    parser.add_argument("out", help="SPICE file for the pi load")
    parser.add_argument("--fit-hz", type=float, default=DEFAULT_FIT_HZ, help="frequency of the lumped fit")
    parser.add_argument("--table", help="also write the pi elements at every frequency")
    parser.add_argument("--name", default="route_pi", help="subcircuit name")
    args = parser.parse_args(argv)

    try:
        model = reduce_pi(read_y(args.yfile))
        fit = lumped(model, args.fit_hz)
        write_subckt(fit, args.out, args.name, Path(args.yfile).name)
        if args.table:
            write_table(model, args.table)
    except PiError as error:
        print(f"pi: error: {error}", file=sys.stderr)
        return 1

    print(f"fit_hz = {fit.frequency:.6g}")
    print(f"r_series_ohm = {fit.r_series:.6g}")
    print(f"c_p1_ff = {fit.c_p1 * 1e15:.6g}")
    print(f"c_p2_ff = {fit.c_p2 * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
