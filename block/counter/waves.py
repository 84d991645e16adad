"""Counter sleep and wake waveforms"""

import argparse
import sys
from html import escape
from pathlib import Path

# Traces by label, with the testbench signal that each one draws
TRACES = [("clk", "clk"), ("SLEEP", "SLEEP"), ("SLEEP_B", "SLEEP_B"), ("VGND_GATED", "virtual_ground"),
          ("count", "count"), ("tc", "tc")]
SCOPE = "counter_gatesim_tb"
UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}

# Drawing sizes in px
WIDTH = 960
LABEL = 110
RIGHT = 20
TOP = 40
ROW = 40
SWING = 24
AXIS = 40
BUS_TEXT = 18
TICK_NS = 50

# Colours
INK = "#202020"
FLOAT = "#2a7ab0"
UNKNOWN = "#c03030"
GRID = "#c8c8c8"
MARK = "#8a8a8a"


class WavesError(ValueError):
    """A VCD that can't be drawn."""


def read_vcd(text, wanted):
    """The changes of each wanted signal of the testbench's scope, as (time in ns, value) pairs, and the end time."""
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise WavesError("no $enddefinitions: the VCD is cut short or is no VCD")
    words = header.split()
    scale = None
    ids, scopes = {}, []
    index = 0
    while index < len(words):
        word = words[index]
        end = words.index("$end", index) if "$end" in words[index:] else -1
        if end < 0:
            raise WavesError(f"{word} has no $end")
        fields = words[index + 1:end]
        if word == "$timescale":
            number = "".join(fields)
            unit = number.lstrip("0123456789")
            if unit not in UNITS or not number[:len(number) - len(unit)].isdigit():
                raise WavesError(f"can't read the timescale {number!r}")
            scale = int(number[:len(number) - len(unit)]) * UNITS[unit]
        elif word == "$scope":
            scopes.append(fields[-1] if fields else "")
        elif word == "$upscope":
            scopes.pop()
        elif word == "$var":
            if len(fields) < 4:
                raise WavesError(f"can't read $var {' '.join(fields)}")
            if scopes == [SCOPE]:
                ids.setdefault(fields[3], fields[2])
        index = end + 1
    if scale is None:
        raise WavesError("no $timescale")
    missing = [name for name in wanted if name not in ids]
    if missing:
        raise WavesError(f"the VCD has no {', '.join(missing)} in {SCOPE}")

    # Read the value changes
    keep = {ids[name]: name for name in wanted}
    changes = {name: [] for name in wanted}
    tokens = body.split()
    if tokens[:1] != ["$end"]:
        raise WavesError("$enddefinitions has no $end")
    time, position = 0.0, 1
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token == "$comment":
            while position < len(tokens) and tokens[position] != "$end":
                position += 1
            position += 1
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token.startswith("#"):
            if not token[1:].isdigit():
                raise WavesError(f"can't read the time {token!r}")
            time = int(token[1:]) * scale
        elif token[0] in "bBrR":
            if position >= len(tokens):
                raise WavesError(f"the change {token!r} names no signal")
            code = tokens[position]
            position += 1
            if code in keep:
                changes[keep[code]].append((time, token[1:].lower()))
        elif token[0] in "01xXzZ" and len(token) > 1:
            if token[1:] in keep:
                changes[keep[token[1:]]].append((time, token[0].lower()))
        else:
            raise WavesError(f"can't read the change {token!r}")
    for name, found in changes.items():
        if not found:
            raise WavesError(f"{name} never takes a value")
    return changes, time


def first_change(changes, name, value, after=0.0):
    """The time at which a signal first takes a value, at or after a time."""
    for time, found in changes[name]:
        if time >= after and found == value:
            return time
    raise WavesError(f"{name} never goes to {value} after {after:g} ns")


def segments(found, start, end):
    """(from, to, value) spans of one signal within the window."""
    spans = []
    value = None
    for time, new in found:
        if time <= start:
            value = new
            continue
        if time >= end:
            break
        spans.append((start if not spans else spans[-1][1], time, value))
        value = new
    spans.append((start if not spans else spans[-1][1], end, value))
    return [(left, right, value) for left, right, value in spans if right > left]


def bus_text(value):
    """A bus value in hex, or X where any bit is unknown."""
    if value is None or any(bit in "xz" for bit in value):
        return "X"
    return f"{int(value, 2):02X}"


def path(points):
    """SVG path data through points."""
    return "M " + " L ".join(f"{x:.1f} {y:.1f}" for x, y in points)


def draw(changes, start, end, source):
    """The SVG text of the traces between start and end in ns."""
    span = end - start
    height = TOP + ROW * len(TRACES) + AXIS

    def x(time):
        return LABEL + (WIDTH - LABEL - RIGHT) * (time - start) / span

    out = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- counter_sleep.svg: generated by block/counter/waves.py from {escape(source)}; do not edit -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" '
        f'viewBox="0 0 {WIDTH} {height}" font-family="sans-serif" font-size="12">',
        f'<rect width="{WIDTH}" height="{height}" fill="white"/>',
    ]

    # Mark the sleep and wake steps
    sleep = first_change(changes, "SLEEP", "1", start)
    off = first_change(changes, "SLEEP_B", "0", sleep)
    on = first_change(changes, "SLEEP_B", "1", off)
    release = first_change(changes, "SLEEP", "0", on)
    marks = [(sleep, "SLEEP rises", "end"), (off, "SLEEP_B falls", "start"), (on, "SLEEP_B rises", "end"),
             (release, "SLEEP falls", "start")]
    for time, text, anchor in marks:
        out.append(f'<line x1="{x(time):.1f}" y1="{TOP - 16}" x2="{x(time):.1f}" y2="{TOP + ROW * len(TRACES)}" '
                   f'stroke="{MARK}" stroke-dasharray="3,3"/>')
        offset = -4 if anchor == "end" else 4
        out.append(f'<text x="{x(time) + offset:.1f}" y="{TOP - 12}" text-anchor="{anchor}" fill="{MARK}">{text}</text>')

    # Draw each trace
    for row, (label, name) in enumerate(TRACES):
        high = TOP + ROW * row + (ROW - SWING) / 2
        low = high + SWING
        middle = (high + low) / 2
        out.append(f'<text x="{LABEL - 10}" y="{middle + 4:.1f}" text-anchor="end">{label}</text>')
        out.append(f'<line x1="{LABEL}" y1="{low + 8:.1f}" x2="{WIDTH - RIGHT}" y2="{low + 8:.1f}" stroke="{GRID}"/>')
        spans = segments(changes[name], start, end)
        if name == "count":
            for left, right, value in spans:
                a, b = x(left), x(right)
                slant = min(3.0, (b - a) / 2)
                colour = UNKNOWN if bus_text(value) == "X" else INK
                corners = [(a, middle), (a + slant, high), (b - slant, high), (b, middle), (b - slant, low), (a + slant, low)]
                out.append(f'<path d="{path(corners)} Z" fill="none" stroke="{colour}"/>')
                if b - a >= BUS_TEXT:
                    out.append(f'<text x="{(a + b) / 2:.1f}" y="{middle + 4:.1f}" text-anchor="middle" '
                               f'fill="{colour}">{bus_text(value)}</text>')
            continue
        points = []
        for left, right, value in spans:
            a, b = x(left), x(right)
            if value == "1":
                level = high
            elif value == "0":
                level = low
            else:
                if points:
                    out.append(f'<path d="{path(points)}" fill="none" stroke="{INK}"/>')
                points = []
                colour = FLOAT if value == "z" else UNKNOWN
                out.append(f'<line x1="{a:.1f}" y1="{middle:.1f}" x2="{b:.1f}" y2="{middle:.1f}" stroke="{colour}" '
                           f'stroke-width="2" stroke-dasharray="6,3"/>')
                if b - a >= 60:
                    text = "floating" if value == "z" else "X"
                    out.append(f'<text x="{(a + b) / 2:.1f}" y="{middle - 5:.1f}" text-anchor="middle" '
                               f'fill="{colour}">{text}</text>')
                continue
            points += [(a, level), (b, level)]
        if points:
            out.append(f'<path d="{path(points)}" fill="none" stroke="{INK}"/>')

    # Draw the time axis
    axis = TOP + ROW * len(TRACES) + 10
    out.append(f'<line x1="{LABEL}" y1="{axis}" x2="{WIDTH - RIGHT}" y2="{axis}" stroke="{INK}"/>')
    tick = (int(start // TICK_NS) + 1) * TICK_NS
    while tick <= end:
        out.append(f'<line x1="{x(tick):.1f}" y1="{axis}" x2="{x(tick):.1f}" y2="{axis + 5}" stroke="{INK}"/>')
        out.append(f'<text x="{x(tick):.1f}" y="{axis + 18}" text-anchor="middle">{tick:g}</text>')
        tick += TICK_NS
    out.append(f'<text x="{LABEL - 10}" y="{axis + 18}" text-anchor="end">ns</text>')
    out += ["</svg>", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the counter's sleep and wake from the gate-level run's VCD.")
    parser.add_argument("--vcd", required=True, help="VCD of tests/cases/counter_gatesim_tb.v")
    parser.add_argument("--out", required=True, help="SVG to write")
    parser.add_argument("--before", type=float, default=50.0, help="ns shown before SLEEP rises")
    arguments = parser.parse_args(argv)

    # Read the run
    path = Path(arguments.vcd)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SystemExit(f"waves: can't read {path}: {error}") from None
    try:
        changes, end = read_vcd(text, [name for _, name in TRACES])
        start = max(0.0, first_change(changes, "SLEEP", "1") - arguments.before)
        if end <= start:
            raise WavesError(f"the run ends at {end:g} ns, before the window starts at {start:g} ns")
        picture = draw(changes, start, end, arguments.vcd)
    except WavesError as error:
        raise SystemExit(f"waves: {path}: {error}") from None

    # Write the picture
    Path(arguments.out).write_text(picture)
    print(f"waves: drew {start:g} to {end:g} ns of {path} into {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
