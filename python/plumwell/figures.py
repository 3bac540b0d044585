"""Figures that a deck prints as 'name = number' lines in its ngspice log."""

import math
import re
import subprocess

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
# ngspice's own words for a measure or expression that did not evaluate
BROKEN = re.compile(r"failed!|^Error:|no such vector|no such variable", re.IGNORECASE | re.MULTILINE)
# a time named in ns but printed in seconds
LEAST_NS = 1e-6


class FigureError(ValueError):
    """A log that lacks a wanted figure, or says that a measure failed."""


def read(text, names):
    """{name: value} for each wanted name; the first word after '=' must be a finite number."""
    broken = BROKEN.search(text)
    if broken:
        line = text[text.rfind("\n", 0, broken.start()) + 1:].splitlines()[0]
        raise FigureError(f"the log reports a failure: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, words = match.group(1), match.group(2).split()
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            raise FigureError(f"{name} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite: {line.strip()}")
        if name.endswith("_ns") and 0 < abs(value) < LEAST_NS:
            raise FigureError(f"{name} is {value:g}, which looks like seconds")
        if name in found and found[name] != value:
            raise FigureError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return found


def revision(root):
    """The short commit of the checkout at root, marked where its tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                           text=True, check=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


def rewritten_deck(deck, rules):
    """The text of a block deck with each (pattern, replacement) rule applied to exactly one of its lines, and
    its relative includes made absolute so that it runs from another folder."""
    text = deck.read_text()
    for pattern, replace in rules:
        text, count = re.subn(pattern, replace, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{deck}: {count} lines match {pattern}, not one")
    return re.sub(r"^\.include\s+(?![/\"])(\S+)",
                  lambda match: f".include {(deck.parent / match.group(1)).resolve()}", text, flags=re.MULTILINE)
