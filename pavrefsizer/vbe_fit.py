import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from . import brokaw, design, kit as kits, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "vbe_sweep.spice"
DESIGN = ROOT / "designs" / "bgr.toml"
OUT_TOML = ROOT / "designs" / "vbe_fit.toml"
OUT_PNG = ROOT / "build" / "fit" / "vbe_fit.png"
RUNS = ROOT / "build" / "fit"
CORNERS = ("tt", "ss_cold", "ff_hot")

T0_K = 300.15
RATIO = 8
POINTS = 35
# The point at T0 and four more, so that each two-figure fit keeps a residual
LEAST_POINTS = 5
# 0.5 mV of VBE is about 2.5 ppm/C of box TC on 1.2 V over 165 C
VBE_RESIDUAL_LIMIT_V = 0.5e-3
# The tolerance of the ΔVBE check of equation 1
DVBE_RESIDUAL_LIMIT = 0.005

# The kit's VBIC model scales every kT/q of the junction law by NF(T) and divides
# the activation energy by NF, so equation 11 is fitted in that form. At T0 it is
# the paper's form with NF0 kT/q.
FORM = (
    "equation 11 with NF(T) kT/q for kT/q at a PTAT current: "
    "VBE = (NF(T) / NF0) (Vg0 (1 - T/T0) + VBE0 T/T0) + (m - 1) NF(T) (kT/q) ln(T0/T), "
    "NF(T) = NF0 (1 + nf_tc (T - T0)) from ΔVBE / ((kT/q) ln 8)"
)

FIGURES = [f"{quantity}_{index}" for index in range(POINTS) for quantity in ("temp", "vbe", "dvbe")]
_VERSION = re.compile(r"\bngspice-\S+")


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    corner: str
    temps_k: np.ndarray
    vbe_v: np.ndarray
    dvbe_v: np.ndarray
    t0_k: float
    ratio: int
    vbe0_v: float
    vg0_v: float
    m: float
    nf0: float
    nf_tc: float

    def nf(self, temps_k):
        return self.nf0 * (1 + self.nf_tc * (np.asarray(temps_k, dtype=float) - self.t0_k))

    def vbe(self, temps_k):
        temps_k = np.asarray(temps_k, dtype=float)
        scale = self.nf(temps_k) / self.nf0
        linear = self.vg0_v * (1 - temps_k / self.t0_k) + self.vbe0_v * temps_k / self.t0_k
        curvature = (self.m - 1) * self.nf(temps_k) * _thermal(temps_k) * np.log(self.t0_k / temps_k)
        return scale * linear + curvature

    def dvbe(self, temps_k):
        return self.nf(temps_k) * _thermal(temps_k) * math.log(self.ratio)

    @property
    def vbe_residual_v(self):
        return self.vbe_v - self.vbe(self.temps_k)

    @property
    def dvbe_residual_v(self):
        return self.dvbe_v - self.dvbe(self.temps_k)

    @property
    def e0_v(self):
        # Equation 15 in the fitted form
        return self.vg0_v + (self.m - 1) * self.nf0 * brokaw.thermal_voltage(self.t0_k)

    @property
    def e0_nf_tc_v(self):
        return brokaw.optimum_cell_voltage_nf(self.vg0_v, self.m, self.nf0, self.nf_tc, self.t0_k)


def _thermal(temps_k):
    return brokaw.thermal_voltage(1) * np.asarray(temps_k, dtype=float)


# FIT
def fit(corner, temps_k, vbe_v, dvbe_v, t0_k=T0_K, ratio=RATIO):
    temps_k, vbe_v, dvbe_v = (np.asarray(values, dtype=float) for values in (temps_k, vbe_v, dvbe_v))
    order = np.argsort(temps_k)
    temps_k, vbe_v, dvbe_v = temps_k[order], vbe_v[order], dvbe_v[order]
    if len(temps_k) < LEAST_POINTS:
        raise FitError(f"corner {corner}: {len(temps_k)} points, the fit needs at least {LEAST_POINTS}")
    for quantity, values in (("temperature", temps_k), ("VBE", vbe_v), ("ΔVBE", dvbe_v)):
        bad = ~np.isfinite(values)
        if bad.any():
            raise FitError(f"corner {corner}: {quantity} of point {int(order[bad][0])} is {values[bad][0]}")
    repeated = np.flatnonzero(np.diff(temps_k) < 1e-6)
    if len(repeated):
        raise FitError(f"corner {corner}: two points at {temps_k[repeated[0]] - 273.15:g} C")
    at_t0 = np.flatnonzero(np.abs(temps_k - t0_k) < 1e-6)
    if not len(at_t0):
        raise FitError(f"corner {corner}: no point at T0 = {t0_k:g} K, where VBE0 is taken")
    if (dvbe_v <= 0).any():
        index = int(np.flatnonzero(dvbe_v <= 0)[0])
        raise FitError(f"corner {corner}: ΔVBE at {temps_k[index] - 273.15:g} C is {dvbe_v[index]:g} V, not positive")

    # NF(T) FROM ΔVBE
    thermal = _thermal(temps_k)
    nf = dvbe_v / (thermal * math.log(ratio))
    columns = np.column_stack([np.ones_like(temps_k), temps_k - t0_k])
    (nf0, nf_slope), *_ = np.linalg.lstsq(columns, nf, rcond=None)
    nf_tc = nf_slope / nf0
    scale = 1 + nf_tc * (temps_k - t0_k)
    dvbe_worst = np.abs(nf / (nf0 * scale) - 1).max()
    if dvbe_worst > DVBE_RESIDUAL_LIMIT:
        raise FitError(
            f"corner {corner}: largest ΔVBE residual {100 * dvbe_worst:.2f} % is past "
            f"{100 * DVBE_RESIDUAL_LIMIT:g} %, NF(T) is not linear in T"
        )

    # VBE(T)
    # Linear in Vg0 and m - 1 once NF(T) and VBE0 are known
    vbe0 = float(vbe_v[at_t0[0]])
    target = vbe_v - scale * vbe0 * temps_k / t0_k
    columns = np.column_stack([scale * (1 - temps_k / t0_k), nf0 * scale * thermal * np.log(t0_k / temps_k)])
    (vg0, m_less_one), *_ = np.linalg.lstsq(columns, target, rcond=None)

    result = Fit(
        corner=corner,
        temps_k=temps_k,
        vbe_v=vbe_v,
        dvbe_v=dvbe_v,
        t0_k=t0_k,
        ratio=ratio,
        vbe0_v=vbe0,
        vg0_v=float(vg0),
        m=float(m_less_one + 1),
        nf0=float(nf0),
        nf_tc=float(nf_tc),
    )

    # RESIDUAL
    vbe_worst = np.abs(result.vbe_residual_v).max()
    if vbe_worst > VBE_RESIDUAL_LIMIT_V:
        raise FitError(
            f"corner {corner}: largest VBE residual {1e3 * vbe_worst:.3f} mV is past "
            f"{1e3 * VBE_RESIDUAL_LIMIT_V:g} mV, VBE(T) does not follow the fitted form"
        )
    return result


# RUNS
def current(design_path=DESIGN):
    # One of Q1's devices
    point = design.load(design_path)
    return point.bias.current_a / point.array.k


def sweep(corners, folder, current_a, cores):
    folder = Path(folder)
    params = {"i0": current_a, "t0": T0_K, "ratio": RATIO}
    jobs = [
        dict(deck=BENCH, folder=folder / name, figures=FIGURES, corner=name, params=params)
        for name in corners
    ]
    try:
        results = spice.pool(jobs, cores)
    except spice.SpiceError as error:
        # spice.pool raises the first failure without its job, so the corners run
        # again one at a time to name the one that failed
        for name, job in zip(corners, jobs):
            try:
                spice.run(**job)
            except spice.SpiceError as again:
                raise FitError(f"corner {name}: {again}") from None
        raise FitError(f"corners {', '.join(corners)}: {error}") from None
    return dict(zip(corners, results))


def table(figures):
    temps_k = [figures[f"temp_{index}"] + 273.15 for index in range(POINTS)]
    vbe_v = [figures[f"vbe_{index}"] for index in range(POINTS)]
    dvbe_v = [figures[f"dvbe_{index}"] for index in range(POINTS)]
    return temps_k, vbe_v, dvbe_v


def version(folder, corner):
    log = Path(folder) / corner / spice.LOG
    found = _VERSION.search(log.read_text())
    if not found:
        raise FitError(f"corner {corner}: {log.as_posix()} names no ngspice version")
    return found.group(0)


# OUTPUT
COLUMNS = [
    ("corner", "{:<8}", lambda fit, hbt: fit.corner),
    ("hbt", "{:<4}", lambda fit, hbt: hbt),
    ("Vg0 (V)", "{:>8.4f}", lambda fit, hbt: fit.vg0_v),
    ("m", "{:>6.3f}", lambda fit, hbt: fit.m),
    ("NF0", "{:>7.4f}", lambda fit, hbt: fit.nf0),
    ("nf_tc (1/K)", "{:>11.3e}", lambda fit, hbt: fit.nf_tc),
    ("E0 eq 15 (V)", "{:>12.4f}", lambda fit, hbt: fit.e0_v),
    ("E0 with nf_tc (V)", "{:>17.4f}", lambda fit, hbt: fit.e0_nf_tc_v),
    ("VBE max (mV)", "{:>12.4f}", lambda fit, hbt: 1e3 * np.abs(fit.vbe_residual_v).max()),
    ("VBE rms (mV)", "{:>12.4f}", lambda fit, hbt: 1e3 * _rms(fit.vbe_residual_v)),
    ("ΔVBE max (uV)", "{:>13.1f}", lambda fit, hbt: 1e6 * np.abs(fit.dvbe_residual_v).max()),
    ("ΔVBE rms (uV)", "{:>13.1f}", lambda fit, hbt: 1e6 * _rms(fit.dvbe_residual_v)),
]


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def report(fits, hbt):
    widths = [len(layout.format(getter(fits[0], hbt[fits[0].corner]))) for _, layout, getter in COLUMNS]
    titles = [
        f"{title:<{width}}" if "<" in layout else f"{title:>{width}}"
        for (title, layout, _), width in zip(COLUMNS, widths)
    ]
    lines = ["  ".join(titles)]
    for result in fits:
        lines.append("  ".join(layout.format(getter(result, hbt[result.corner])) for _, layout, getter in COLUMNS))
    return "\n".join(lines)


def write_toml(path, fits, hbt, current_a, design_path, command, ngspice, kit_path):
    lines = [
        "# Generated by `pavrefsizer fit`. Do not edit by hand, run it again.",
        f"# Made by `{command}` with {ngspice}, kit {kit_path}.",
        "",
        f'form = "{FORM}"',
        f"i0_a = {current_a:.9g}    # bias.current_a / array.k of {_shown(design_path)}",
        f"t0_k = {T0_K:g}",
        f"ratio = {RATIO}",
        f"points = {POINTS}",
    ]
    for result in fits:
        lines += [
            "",
            f"[corner.{result.corner}]",
            f'hbt = "{hbt[result.corner]}"',
            f"vg0_v = {result.vg0_v:.6f}",
            f"m = {result.m:.4f}",
            f"vbe0_v = {result.vbe0_v:.7f}",
            f"nf0 = {result.nf0:.6f}",
            f"nf_tc_per_k = {result.nf_tc:.4e}",
            f"e0_v = {result.e0_v:.5f}    # equation 15, Vg0 + (m - 1) NF0 kT0/q",
            f"e0_nf_tc_v = {result.e0_nf_tc_v:.5f}    # zero slope at T0 with NF(T), e0_v / (1 + nf_tc_per_k T0)",
            f"vbe_residual_max_mv = {1e3 * np.abs(result.vbe_residual_v).max():.4f}",
            f"vbe_residual_rms_mv = {1e3 * _rms(result.vbe_residual_v):.4f}",
            f"dvbe_residual_max_uv = {1e6 * np.abs(result.dvbe_residual_v).max():.2f}",
            f"dvbe_residual_rms_uv = {1e6 * _rms(result.dvbe_residual_v):.2f}",
        ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def plot(path, fits):
    figure = Figure(figsize=(8, 7), layout="constrained")
    FigureCanvasAgg(figure)
    top, middle, bottom = figure.subplots(3, 1, sharex=True)
    fine = np.linspace(min(fit.temps_k.min() for fit in fits), max(fit.temps_k.max() for fit in fits), 200)
    # Distinct markers and dashes, since the corners' residuals lie on one another
    styles = [("o", "-"), ("s", "--"), ("^", ":")]
    for number, result in enumerate(fits):
        marker, dashes = styles[number % len(styles)]
        celsius = result.temps_k - 273.15
        (line,) = top.plot(fine - 273.15, 1e3 * result.vbe(fine), dashes, linewidth=1, label=f"{result.corner} fit")
        style = dict(marker=marker, markersize=4, markerfacecolor="none", color=line.get_color())
        top.plot(celsius, 1e3 * result.vbe_v, linestyle="none", label=f"{result.corner} ngspice", **style)
        middle.plot(celsius, 1e6 * result.vbe_residual_v, linestyle=dashes, linewidth=1, **style)
        bottom.plot(celsius, 1e6 * result.dvbe_residual_v, linestyle=dashes, linewidth=1, **style)
    top.set_ylabel("VBE (mV)")
    top.legend(fontsize="small", ncols=3)
    middle.set_ylabel("VBE - fit (uV)")
    bottom.set_ylabel("ΔVBE - fit (uV)")
    bottom.set_xlabel("temperature (C)")
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    top.set_title(f"npn13G2, Nx = 1, PTAT current, {fits[0].ratio}:1 for ΔVBE")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    return path


# READING THE FIT BACK
@dataclass(frozen=True)
class Fitted:
    corner: str
    vg0: float
    m: float
    vbe0: float
    nf0: float
    nf_tc: float
    e0: float
    e0_nf_tc: float
    t0_k: float
    current0_a: float


def load(path, corner):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise FitError(f"{path.as_posix()}: no such fit, `pavrefsizer fit` writes it") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path.as_posix()}: not valid TOML ({error})") from None
    rows = data.get("corner", {})
    if corner not in rows:
        raise FitError(f"{path.as_posix()}: no corner {corner}, the fit has {', '.join(rows) or 'none'}")

    def number(where, key):
        value = where.get(key)
        name = key if where is data else f"corner.{corner}.{key}"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{path.as_posix()}: {name} must be a finite number, got {value!r}")
        return float(value)

    row = rows[corner]
    return Fitted(
        corner=corner,
        vg0=number(row, "vg0_v"),
        m=number(row, "m"),
        vbe0=number(row, "vbe0_v"),
        nf0=number(row, "nf0"),
        nf_tc=number(row, "nf_tc_per_k"),
        e0=number(row, "e0_v"),
        e0_nf_tc=number(row, "e0_nf_tc_v"),
        t0_k=number(data, "t0_k"),
        current0_a=number(data, "i0_a"),
    )


# COMMAND
def main(out_toml=OUT_TOML, out_png=OUT_PNG, cores=2, command=None, design_path=DESIGN, folder=RUNS):
    if command is None and Path(sys.argv[0]).name == "pavrefsizer":
        command = shlex.join(["pavrefsizer", *sys.argv[1:]])
    elif command is None:
        command = shlex.join(sys.orig_argv)
    current_a = current(design_path)
    corners = {name: kits.corner(name) for name in CORNERS}
    hbt = {name: corner.hbt for name, corner in corners.items()}
    figures = sweep(CORNERS, folder, current_a, cores)
    fits = [fit(name, *table(figures[name])) for name in CORNERS]
    ngspice = version(folder, CORNERS[0])
    print(report(fits, hbt))
    write_toml(out_toml, fits, hbt, current_a, design_path, command, ngspice, spice.kit_folder().as_posix())
    plot(out_png, fits)
    return fits
