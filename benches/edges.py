"""Code edges of the running converter, from the record that benches/edges.ctl writes (edges.txt).

The carry and thresholds decks (benches/carry.sp, benches/thresholds.sp) convert DC inputs back to
back and search each code edge e(T-1/T), the input at which the output code changes from T-1 to
T. benches/carry_figures.py and benches/thresholds_figures.py recompute everything from the
record alone, with these functions; the deck's own bookkeeping is not read.

Record lines ('#' starts a comment; ngspice's `print line` writes the vectors):
    edges = ( T1 T2 ... )            the edges searched, each by its upper code T
    conversion = ( n xset vd cm code r9 r8 ... r0 )
                                     conversion n: the source's setting (V, differential), the
                                     input at the sampling instant (vd = v(vinp) - v(vinn), cm
                                     their mean), the output code and the settled residue of each
                                     decision (topp - topn 1 ns before the rise of that decision's
                                     comparator clock, V)
    finished = ( N D )               the search stopped after N conversions with D edges done

For an edge T, decided by D_k (k the highest bit in which T - 1 and T differ):
    bracket   lo = the highest vd whose code is below T, hi = the lowest vd whose code is T or more
    edge      e(T-1/T) = (lo + hi) / 2, its final bracket (hi - lo) / LSB_conv
    path      a conversion follows the edge's path when its code agrees with T above bit k, so
              that its decision D_k weighs the same residue as the edge's
    zero      z = the zero of the straight line through the path's readings (vd, r_k), least
              squares, over readings within ZERO_WINDOW of zero
    shift     (e - z) / LSB_conv: where the running converter's decision flips, against where its
              settled residue is zero
    width(C)  (e(C/C+1) - e(C-1/C)) / LSB_conv
LSB_conv is the converter's mean step between two far edges, given by each bench.

The first conversion after reset (cold start: bootstrap capacitors empty, the comparator's well
bias not settled) steers the search but is left out of every bracket and fit (FIRST_JUDGED).
A bench whose edges are searched in three runs side by side (benches/edge_bench.py) joins their
records with merge(): one circuit, so each edge is bracketed over all the runs' conversions, every
run's first conversion is left out, and all together must be monotonic.
A record that is missing, garbled, cut short, not monotonic (a higher input giving a lower code) or
leaves an edge unbracketed to BRACKET_LSB raises EdgeError: no figure is printed.
"""
import math
import os
import re
import sys

LSB = 1.8 / 1024            # V: the architecture's LSB (+-Vref over 1024 codes)
FIRST_JUDGED = 2            # conversion 1 starts from a cold start
BRACKET_LSB = 0.05          # every edge bracketed to this, in LSB_conv
ZERO_WINDOW = 4 * LSB       # V: residues fitted for an edge's zero lie within this of zero
SLOPE_RANGE = (0.8, 1.2)    # the settled residue follows the input (about 0.998 V/V)
CODE_BITS = 10


class EdgeError(Exception):
    """A record that does not give the figures."""


def decision(T):
    """The decision that separates code T - 1 from T: the highest bit in which they differ."""
    if not 1 <= T <= 2 ** CODE_BITS - 1:
        raise EdgeError(f"no edge below code {T}")
    return (T ^ (T - 1)).bit_length() - 1


def on_path(code, T):
    """A conversion of this code made the same decisions as the edge T-1/T above its D_k."""
    k = decision(T)
    return code >> (k + 1) == T >> (k + 1)


VECTOR = re.compile(r"^(\w+)\s*=\s*\((.*)\)\s*$")


def read(text):
    """{'edges': [T...], 'conversions': {n: record}, 'end': N} from a record's text."""
    data = {"edges": None, "conversions": {}, "end": None, "done": None}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = VECTOR.match(line.strip())
        try:
            if not match:
                raise ValueError
            name, values = match[1], [float(w) for w in match[2].split()]
            if not all(math.isfinite(v) for v in values):
                raise ValueError
            if name == "edges" and data["edges"] is None and values:
                if any(v != int(v) for v in values):
                    raise ValueError
                data["edges"] = [int(v) for v in values]
            elif name == "conversion" and len(values) == 5 + CODE_BITS:
                n, code = values[0], values[4]
                if n != int(n) or code != int(code) or not 0 <= code < 2 ** CODE_BITS:
                    raise ValueError
                if int(n) in data["conversions"]:
                    raise EdgeError(f"line {number}: conversion {int(n)} twice")
                data["conversions"][int(n)] = {
                    "xset": values[1], "vd": values[2], "cm": values[3], "code": int(code),
                    "r": {9 - j: values[5 + j] for j in range(CODE_BITS)}}
            elif name == "finished" and data["end"] is None and len(values) == 2 and \
                    all(v == int(v) for v in values):
                data["end"], data["done"] = int(values[0]), int(values[1])
            else:
                raise ValueError
        except ValueError:
            raise EdgeError(f"line {number} not understood: {line.strip()!r}") from None
    if data["edges"] is None:
        raise EdgeError("the record names no edges")
    if data["end"] is None:
        raise EdgeError("the record has no 'finished' line: the search did not finish")
    if sorted(data["conversions"]) != list(range(1, data["end"] + 1)):
        raise EdgeError(f"conversions {sorted(data['conversions'])[:5]}... do not run 1..{data['end']}")
    return data


def judged(data):
    cold = data.get("cold", set(range(1, FIRST_JUDGED)))
    return [rec for n, rec in sorted(data["conversions"].items()) if n not in cold]


def merge(parts):
    """One record of several runs' records (each from read()): their edges in turn, their
    conversions numbered on, each run's first FIRST_JUDGED - 1 conversions marked cold."""
    data = {"edges": [], "conversions": {}, "end": 0, "done": 0, "cold": set()}
    for part in parts:
        base = data["end"]
        data["edges"] += part["edges"]
        for n, rec in part["conversions"].items():
            data["conversions"][base + n] = rec
        data["cold"] |= {base + n for n in range(1, FIRST_JUDGED)}
        data["end"] += part["end"]
        data["done"] += part["done"]
    if len(set(data["edges"])) != len(data["edges"]):
        raise EdgeError(f"the runs searched an edge twice: {data['edges']}")
    return data


def check_monotonic(records):
    """A higher input never gives a lower code."""
    ordered = sorted(records, key=lambda rec: rec["vd"])
    for a, b in zip(ordered, ordered[1:]):
        if b["code"] < a["code"]:
            raise EdgeError(f"not monotonic: vd {a['vd']:.7f} V gives code {a['code']}, "
                            f"vd {b['vd']:.7f} V code {b['code']}")


def bracket(records, T):
    """(lo, hi): the highest input below code T and the lowest at T or above; None where none."""
    below = [rec["vd"] for rec in records if rec["code"] < T]
    above = [rec["vd"] for rec in records if rec["code"] >= T]
    return (max(below) if below else None, min(above) if above else None)


def residue_zero(records, T):
    """The zero of the least-squares line through the path's readings (vd, r_k) near zero."""
    k = decision(T)
    points = [(rec["vd"], rec["r"][k]) for rec in records
              if on_path(rec["code"], T) and abs(rec["r"][k]) <= ZERO_WINDOW]
    xs = [x for x, _ in points]
    if len(points) < 2 or max(xs) - min(xs) <= 0:
        raise EdgeError(f"edge {T - 1}/{T}: fewer than two readings of D{k}'s residue on its path")
    mx = sum(xs) / len(xs)
    my = sum(y for _, y in points) / len(points)
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in points) / sxx
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise EdgeError(f"edge {T - 1}/{T}: D{k}'s residue moves {slope:.3f} V/V with the input")
    return mx - my / slope, slope, len(points)


def edges(data, wanted, lsb_pair):
    """Each wanted edge's position, final bracket, residue zero and shift, and LSB_conv.

    lsb_pair = (Ta, Tb): LSB_conv = (e(Tb-1/Tb) - e(Ta-1/Ta)) / (Tb - Ta)."""
    if sorted(data["edges"]) != sorted(wanted):
        raise EdgeError(f"the record searched edges {data['edges']}, this bench's are {wanted}")
    records = judged(data)
    check_monotonic(records)
    found = {}
    for T in wanted:
        lo, hi = bracket(records, T)
        if lo is None or hi is None:
            raise EdgeError(f"edge {T - 1}/{T} not bracketed: no conversion "
                            f"{'below' if lo is None else 'at or above'} it")
        found[T] = {"lo": lo, "hi": hi, "e": (lo + hi) / 2}
    ta, tb = lsb_pair
    lsb_conv = (found[tb]["e"] - found[ta]["e"]) / (tb - ta)
    if not 0.5 * LSB < lsb_conv < 1.5 * LSB:
        raise EdgeError(f"LSB_conv {1e3 * lsb_conv:.4f} mV: the converter does not convert")
    for T, edge in found.items():
        edge["bracket"] = (edge["hi"] - edge["lo"]) / lsb_conv
        if edge["bracket"] > BRACKET_LSB:
            raise EdgeError(f"edge {T - 1}/{T} bracketed to {edge['bracket']:.4f} LSB only "
                            f"(at most {BRACKET_LSB}): the search is undecided")
        edge["z"], edge["slope"], edge["readings"] = residue_zero(records, T)
        edge["shift"] = (edge["e"] - edge["z"]) / lsb_conv
    return found, lsb_conv


def width(found, lsb_conv, code):
    return (found[code + 1]["e"] - found[code]["e"]) / lsb_conv


def edge_figures(found, lsb_conv, conversions):
    """The figures both benches print: every edge's, kick_lsb and edge_bracket_lsb."""
    out = {}
    for T in sorted(found):
        name = f"{T - 1}_{T}"
        out[f"edge_{name}_v"] = found[T]["e"]
        out[f"bracket_{name}_lsb"] = found[T]["bracket"]
        out[f"shift_{name}_lsb"] = found[T]["shift"]
    out["lsb_conv_mv"] = 1e3 * lsb_conv
    out["kick_lsb"] = max(abs(edge["shift"]) for edge in found.values())
    out["edge_bracket_lsb"] = max(edge["bracket"] for edge in found.values())
    out["conversions"] = conversions
    return out


def load(path):
    try:
        with open(path) as f:
            return read(f.read())
    except OSError as e:
        raise EdgeError(str(e)) from None


def main(figures, argv):
    """Run a figures function on the records argv[1:] (one run's, or each part's of a bench run
    in two; default $SIGNOFF_DIR/edges.txt) and print its figures as "name = number"; exit
    non-zero with the reason when the records do not serve."""
    name = os.path.splitext(os.path.basename(argv[0]))[0]
    paths = argv[1:] or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), "edges.txt")]
    try:
        result = figures(merge([load(path) for path in paths]))
    except EdgeError as e:
        sys.exit(f"{name}: {e}")
    for key, value in result.items():
        print(f"{key} = {value:.7g}")
