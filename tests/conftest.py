"""Shared helpers for the project's tests: the project root and the built logic."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402  (benches/edges.py, for made-up records of the edge benches)
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def known_misses():
    """Cases that failed and stay in as listed misses (tests/cases/known_misses.txt: one
    'test_id  reason' a line). They run and are reported, and do not fail CI."""
    path = ROOT / "tests/cases/known_misses.txt"
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            misses[key] = reason.strip()
    return misses


@pytest.fixture(scope="session")
def built_logic():
    """The synthesised netlist and the run-time cell models, made by `make build`."""
    subprocess.run(["make", "-s", "synth", "build/logic/sg13g2_stdcell_nospecify.v"],
                   cwd=ROOT, check=True)
    return ROOT / "build/logic"


# --- made-up records of the carry and thresholds benches (benches/edges.py) -----------------
L = 1.6e-3                                   # V: the made-up converter's step


def edge_record(truth, first=None, extra=(), drop=(), order=1, searched=None):
    """edges.txt of a made-up converter: truth {T: (e, shift)} in V and LSB (edges one code
    apart within a group). Each edge gets a conversion 0.01 L below and one 0.01 L above it; the
    residue of decision D_k in a conversion on edge T's path is 0.998 (vd - z_T), z_T = e_T -
    shift L; every other residue 0.3 V. first: (vd, code) of conversion 1; extra: more (vd, code)."""
    def code_of(x):
        below = [T for T in truth if truth[T][0] <= x]
        return max(below) if below else min(truth) - 1

    points = [(truth[T][0] + s * 0.01 * L, None) for T in sorted(truth) for s in (-1, 1)]
    points = [(x, code_of(x)) for x, _ in points][::order] + list(extra)
    points = [first or (truth[min(truth)][0], min(truth))] + points
    points = [p for n, p in enumerate(points, 1) if n not in drop]
    lines = ["# made up", "edges = ( " + " ".join(str(T) for T in (searched or truth)) + " )"]
    for n, (x, code) in enumerate(points, 1):
        r = {k: 0.3 for k in range(10)}
        for T, (e, shift) in truth.items():
            if edges.on_path(code, T):
                r[edges.decision(T)] = 0.998 * (x - (e - shift * L))
        rs = " ".join(f"{r[k]:.10e}" for k in range(9, -1, -1))
        lines.append(f"conversion = ( {n} {x:.10e} {x:.10e} 0.45 {code} {rs} )")
    lines.append(f"finished = ( {len(points)} {len(truth)} )")
    return "\n".join(lines) + "\n"


def carry_truth(w63=0.8, w64=1.25, w959=1.1, w960=0.95, s64=-0.3, s960=0.2):
    e64 = -0.7136
    e960 = e64 + 896 * L
    return {63: (e64 - w63 * L, 0.05), 64: (e64, s64), 65: (e64 + w64 * L, -0.1),
            959: (e960 - w959 * L, 0.02), 960: (e960, s960), 961: (e960 + w960 * L, 0.04)}
