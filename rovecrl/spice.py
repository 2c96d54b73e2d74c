"""Shared ngspice engine: kit model lines, four-phase power clocks, one batch run, energy.

API (kept stable; the Liberty characterizer imports it):
  CORNERS                      {'tt': {section, vdd, temp}, 'ss': ...}
  model_lines(corner) -> str   .lib lines (+ .temp) for the corner
  stdcell_include() -> str     .include of the kit's stdcell netlist, from its place
  four_phase_pwl(phase, freq, vpeak, cycles, ramp_frac=0.25) -> 'PWL(...)'
  tran_line(freq, tstop) -> str  .tran with max step T/200
  run(deck, run_dir, name, vectors) -> {'time': ndarray, vec: ndarray, ...}
  cores() -> int               ngspice runs at a time (run() holds one slot a run)
  energy(t, v, i, t0, t1) -> J delivered by a source (ngspice branch current i)
  SpiceError                   raised with the log tail
"""
import os
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

from . import config, kit

# The corners of library.toml: {name: {section, vdd, temp, rc, liberty}}.
CORNERS = config.corners()

# Steps per period: T/200 max step is within 1 % of T/1000 on energy (KIT-NOTES).
STEPS_PER_PERIOD = 200


class SpiceError(RuntimeError):
    pass


def cores() -> int:
    """The cores this process may use (its CPU affinity: `taskset -c 0,1`
    gives 2), or ROVECRL_CORES where set: one ngspice run, one thread, a core."""
    n = os.environ.get("ROVECRL_CORES")
    return max(1, int(n)) if n else len(os.sched_getaffinity(0))


# Every ngspice run of this process holds a slot: pools of any width, nested
# or side by side (the cells of `make views`), never run more than cores().
_SLOTS = threading.BoundedSemaphore(cores())


def model_lines(corner: str) -> str:
    """Model .lib lines. sg13g2_stdcell and the ECRL cells use only sg13_lv_nmos/pmos,
    so cornerMOSlv.lib is all that is needed (no resistors or caps in those netlists)."""
    c = CORNERS[corner]
    lib = kit.tech("ngspice", "models", "cornerMOSlv.lib")
    return f".lib '{lib}' {c['section']}\n.temp {c['temp']}\n"


def stdcell_include() -> str:
    return f".include '{kit.stdcell('spice', 'sg13g2_stdcell.spice')}'\n"


# Extra subckt ports that Magic may add for the substrate: tied to ground.
SUBSTRATE = {"VSUBS", "SUB", "VSUB", "GND"}


def x_line(name, subckt, ports, conn, where="") -> str:
    """`X<name> nets... <subckt>` with the nets matched to the subckt's ports
    by name, case-insensitive (an extraction may reorder them); the template's
    ground and Magic's substrate ports go to 0 when conn does not name them;
    any other port conn does not name is an error."""
    ground = config.library().template.ground.upper()
    byname = {k.upper(): v for k, v in conn.items()}
    nets = []
    for p in ports:
        if p.upper() in byname:
            nets.append(byname[p.upper()])
        elif p.upper() == ground or p.upper() in SUBSTRATE:
            nets.append("0")
        else:
            raise ValueError(f"{where or subckt}: port {p} of {subckt} is not connected by the bench")
    return f"X{name} " + " ".join(nets) + f" {subckt}\n"


def _t(x: float) -> str:
    return f"{x:.9e}"


def four_phase_pwl(phase: int, freq: float, vpeak: float, cycles: int,
                   ramp_frac: float = 0.25) -> str:
    """Trapezoid power clock, phase 0..3 delayed by phase quarter periods.

    Each period: ramp up (evaluate), hold, ramp down (recover), wait. With
    ramp_frac=0.25 each is a quarter; otherwise hold and wait share the rest.
    The source sits at 0 V before its delay and after its last cycle.
    """
    T = 1.0 / freq
    r = ramp_frac * T
    h = (T - 2 * r) / 2
    d = phase * T / 4
    pts = [(0.0, 0.0)]
    for n in range(cycles):
        t0 = d + n * T
        pts += [(t0, 0.0), (t0 + r, vpeak), (t0 + r + h, vpeak), (t0 + 2 * r + h, 0.0)]
    # no delay: the t=0 corner appears twice (PWL times must increase)
    return pwl([p for i, p in enumerate(pts) if i == 0 or p[0] > pts[i - 1][0]])


def pwl(points) -> str:
    """PWL text from (t seconds, v) points, 9-digit times (KIT-NOTES)."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise ValueError(f"PWL times not increasing at {t1:.9e} s")
    return "PWL(" + " ".join(f"{_t(t)} {v:.6g}" for t, v in points) + ")"


def tran_line(freq: float, tstop: float) -> str:
    T = 1.0 / freq
    return f".tran {_t(T / 1000)} {_t(tstop)} 0 {_t(T / STEPS_PER_PERIOD)}\n"


def _spiceinit(run_dir: Path):
    src = kit.tech("ngspice", ".spiceinit")
    text = src.read_text()
    (run_dir / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run(deck: str, run_dir: Path, name: str, vectors) -> dict:
    """Run `deck` (a netlist with .tran, without .control/.end) in run_dir.

    Writes run_dir/name.cir, name.log, name.dat; returns the vectors (plus
    'time') as numpy arrays. Raises SpiceError with the log tail on failure.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _spiceinit(run_dir)
    dat = run_dir / f"{name}.dat"
    if dat.exists():
        dat.unlink()
    vectors = list(vectors)
    ctrl = (".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
            "run\n"
            f"wrdata {dat.name} " + " ".join(vectors) + "\n.endc\n.end\n")
    cir = run_dir / f"{name}.cir"
    cir.write_text(f"* {name}\n" + deck.rstrip() + "\n" + ctrl)
    env = kit.run_env(run_dir)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(kit.pdk_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    log = run_dir / f"{name}.log"
    with _SLOTS, open(log, "w") as fh:
        rc = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", cir.name],
                            cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT,
                            env=env).returncode
    text = log.read_text(errors="replace")
    # ngspice -b can exit 0 after an interrupted run: also look at the log
    bad = rc != 0 or not dat.exists() or "simulation interrupted" in text.lower()
    if bad:
        tail = "\n".join(text.splitlines()[-30:])
        raise SpiceError(f"ngspice failed on {cir} (rc={rc}):\n{tail}")
    return _read_wrdata(dat, vectors)


def _read_wrdata(path: Path, vectors) -> dict:
    with open(path) as fh:
        header = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise SpiceError(f"{path}: {len(header)} names, {data.shape[1]} columns")
    out = {"time": data[:, 0]}
    # wr_singlescale: first column is time, then one column per vector, in order
    for k, v in enumerate(vectors):
        out[v] = data[:, k + 1]
    return out


def _interp_integral(t, y, t0, t1):
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) if hasattr(np, "trapezoid") else np.trapz(yy, tt))


def energy(t, v, i, t0: float, t1: float) -> float:
    """Net energy (J) a voltage source delivers over [t0, t1]: delivered minus returned.

    `i` is ngspice's branch current i(Vx), positive from + through the source to -,
    so delivered power is -v*i.
    """
    return -_interp_integral(np.asarray(t), np.asarray(v) * np.asarray(i), t0, t1)
