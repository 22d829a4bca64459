"""The command line shared by the deck generators (benches/gen_*.py).

    python3 benches/gen_X.py            rewrites the generator's deck
    python3 benches/gen_X.py --check    exits non-zero if the committed deck differs
"""
import sys
from pathlib import Path


def write_or_check(deck: Path, text: str, argv) -> None:
    if "--check" in argv:
        if not deck.exists() or deck.read_text() != text:
            sys.exit(f"benches/{deck.name} is not what its generator writes: rerun it")
        return
    deck.write_text(text)
