"""Reading the conversions.txt that the convert, sine and agree decks write.

Lines (benches/read_conversions.ctl and the deck's own block), '#' starting a comment:
    input n VALUES...   the deck's input for conversion n (convert, agree: vd cm; sine: see there)
    sine A F PHASE TOFF the sine's amplitude (V, differential), frequency, phase (rad), time offset
    sample n t          end of conversion n's track (s)
    code n t c          valid's rise for conversion n (s) and its code, 0..1023
    decision j t cm     the comparator clock's j-th rise (s) and its input common mode (V)
    refq n QREF QREFH   charge from Vref and Vref/2 into the converter over period n (C)
"""

import os
import sys

LSB = 1.8 / 1024          # V: 1.8 V differential full scale (+-Vref) over 1024 codes
DECISIONS = 10
CONVERSION_S = 2e-6


class FigureError(Exception):
    """A conversions file that is missing, garbled or incomplete."""


def read(text):
    data = {"input": {}, "sine": None, "sample": {}, "code": {}, "decision": [], "refq": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            kind = words[0]
            if kind == "input" and len(words) >= 3:
                data["input"][int(words[1])] = tuple(float(w) for w in words[2:])
            elif kind == "sine" and len(words) == 5:
                data["sine"] = tuple(float(w) for w in words[1:])
            elif kind == "sample" and len(words) == 3:
                data["sample"][int(words[1])] = float(words[2])
            elif kind == "code" and len(words) == 4:
                code = float(words[3])
                if code != int(code) or not 0 <= code <= 1023:
                    raise ValueError
                data["code"][int(words[1])] = (float(words[2]), int(code))
            elif kind == "decision" and len(words) == 4:
                data["decision"].append((float(words[2]), float(words[3])))
            elif kind == "refq" and len(words) == 4:
                data["refq"][int(words[1])] = (float(words[2]), float(words[3]))
            else:
                raise ValueError
        except ValueError:
            raise FigureError(f"line {number} not understood: {line!r}") from None
    return data


def check_complete(data, conversions):
    """Every conversion 1..conversions has a sample, a code and ten decisions before its valid.
    Returns the decisions' common modes, per conversion."""
    wanted = list(range(1, conversions + 1))
    for kind in ("sample", "code"):
        if sorted(data[kind]) != wanted:
            raise FigureError(f"{kind} lines for conversions {sorted(data[kind])}, not {wanted}")
    per = {}
    for n in wanted:
        t_valid = data["code"][n][0]
        if not t_valid - CONVERSION_S < data["sample"][n] < t_valid:
            raise FigureError(f"conversion {n}: its sample is not within its conversion")
        per[n] = [cm for t, cm in data["decision"] if t_valid - CONVERSION_S < t < t_valid]
        if len(per[n]) != DECISIONS:
            raise FigureError(f"conversion {n} has {len(per[n])} decisions, not {DECISIONS}")
    if len(data["decision"]) != DECISIONS * conversions:
        raise FigureError(f"{len(data['decision'])} decisions for {conversions} conversions")
    return per


def load(path):
    try:
        with open(path) as f:
            return read(f.read())
    except OSError as e:
        raise FigureError(str(e)) from None


def main(figures, argv, fmt="{:.6g}"):
    """Run a figures function on argv[1] (default $SIGNOFF_DIR/conversions.txt) and print its
    figures as "name = number"; exit non-zero with the reason when the file does not serve."""
    name = os.path.splitext(os.path.basename(argv[0]))[0]
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                      "conversions.txt")
    try:
        result = figures(load(path))
    except FigureError as e:
        sys.exit(f"{name}: {e}")
    for key, value in result.items():
        print(f"{key} = " + fmt.format(value))
