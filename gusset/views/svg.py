"""Line plots in SVG"""

from __future__ import annotations

import dataclasses
import math
from xml.sax.saxutils import escape, quoteattr

WIDTH, HEIGHT = 640, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 20, 55
FONT = 'font-family="sans-serif" font-size="12"'


@dataclasses.dataclass(frozen=True)
class Line:
    """One polyline of a plot, with its legend label."""

    label: str
    points: tuple[tuple[float, float], ...]
    colour: str
    dashed: bool = False


def ticks(high: float, count: int = 8) -> list[float]:
    """Tick values from 0 to at least high, at a step of 1, 2 or 5 times a power of ten."""
    if not math.isfinite(high) or high <= 0:
        raise ValueError(f"can't set an axis from 0 to {high}")
    rough = high / count
    power = 10.0 ** math.floor(math.log10(rough))
    step = next(power * factor for factor in (1, 2, 5, 10) if power * factor >= rough)
    steps = math.ceil(high / step - 1e-9)
    return [round(i * step, 12) for i in range(steps + 1)]


def label(value: float) -> str:
    return f"{value:g}"


def plot(lines: list[Line], x_label: str, y_label: str) -> str:
    """An SVG document with the lines on linear axes from zero, their ticks and a legend."""
    if not lines or any(len(line.points) < 2 for line in lines):
        raise ValueError("a plot needs lines of two points or more")
    values = [value for line in lines for point in line.points for value in point]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a plot can't show a value that is not finite")
    if any(value < 0 for value in values):
        raise ValueError("the axes start at zero, and a point lies below it")
    x_ticks = ticks(max(x for line in lines for x, _ in line.points))
    y_ticks = ticks(max(y for line in lines for _, y in line.points))
    inner_width, inner_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def place(x: float, y: float) -> tuple[float, float]:
        return LEFT + inner_width * x / x_ticks[-1], TOP + inner_height * (1 - y / y_ticks[-1])

    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" viewBox="0 0 {WIDTH} {HEIGHT}">',
        f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
    ]

    # Draw the grid, ticks and tick labels
    for value in x_ticks:
        x, _ = place(value, 0)
        parts.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{TOP + inner_height}" stroke="#dddddd"/>')
        parts.append(f'<line x1="{x:.1f}" y1="{TOP + inner_height}" x2="{x:.1f}" y2="{TOP + inner_height + 5}" stroke="black"/>')
        parts.append(f'<text x="{x:.1f}" y="{TOP + inner_height + 19}" text-anchor="middle" {FONT}>{label(value)}</text>')
    for value in y_ticks:
        _, y = place(0, value)
        parts.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{LEFT + inner_width}" y2="{y:.1f}" stroke="#dddddd"/>')
        parts.append(f'<line x1="{LEFT - 5}" y1="{y:.1f}" x2="{LEFT}" y2="{y:.1f}" stroke="black"/>')
        parts.append(f'<text x="{LEFT - 8}" y="{y + 4:.1f}" text-anchor="end" {FONT}>{label(value)}</text>')

    # Draw the axes and their names
    parts.append(f'<line x1="{LEFT}" y1="{TOP + inner_height}" x2="{LEFT + inner_width}" y2="{TOP + inner_height}" stroke="black"/>')
    parts.append(f'<line x1="{LEFT}" y1="{TOP}" x2="{LEFT}" y2="{TOP + inner_height}" stroke="black"/>')
    parts.append(f'<text x="{LEFT + inner_width / 2:.1f}" y="{HEIGHT - 12}" text-anchor="middle" {FONT}>{escape(x_label)}</text>')
    middle = TOP + inner_height / 2
    parts.append(f'<text x="18" y="{middle:.1f}" text-anchor="middle" transform="rotate(-90 18 {middle:.1f})" {FONT}>'
                 f'{escape(y_label)}</text>')

    # Draw the lines
    for line in lines:
        points = " ".join(f"{x:.2f},{y:.2f}" for x, y in (place(*point) for point in line.points))
        dash = ' stroke-dasharray="6 4"' if line.dashed else ""
        parts.append(f'<polyline points="{points}" fill="none" stroke={quoteattr(line.colour)} stroke-width="2"{dash}/>')

    # Draw the legend in the upper left corner, where delay against load leaves room
    longest = max(len(line.label) for line in lines)
    parts.append(f'<rect x="{LEFT + 6}" y="{TOP + 4}" width="{50 + 7 * longest}" height="{18 * len(lines) + 4}" '
                 'fill="white" fill-opacity="0.85" stroke="#999999"/>')
    for row, line in enumerate(lines):
        y = TOP + 16 + 18 * row
        dash = ' stroke-dasharray="6 4"' if line.dashed else ""
        parts.append(f'<line x1="{LEFT + 12}" y1="{y - 4}" x2="{LEFT + 42}" y2="{y - 4}" stroke={quoteattr(line.colour)} '
                     f'stroke-width="2"{dash}/>')
        parts.append(f'<text x="{LEFT + 50}" y="{y}" {FONT}>{escape(line.label)}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
