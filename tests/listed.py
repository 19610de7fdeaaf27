"""Known misses of our own planted cases, read from tests/cases/misses.txt."""

from pathlib import Path

MISSES = Path(__file__).parent / "cases" / "misses.txt"


def listed_misses(case):
    """item: line for each listed miss of one case."""
    misses = {}
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, item = line.split()[:2]
            if name == case:
                misses[item.rstrip(":")] = line
    return misses
