# Deliberate test bug: scales one arc of a built library by 1.15, in a copy of the project.
# A [[fault]] entry of signoff/ivshift.toml runs it on build/lib before timing the stored paths
# again, and tests/test_paths_spice.py applies the same scaling to a copy of a committed library.
# Every cell_rise and cell_fall table of the named cell's arcs from the named pin is multiplied;
# the transition tables are left alone. The path comparison must then miss its 10% bound on a
# path that runs through that arc.

import re
import sys
from pathlib import Path

FACTOR = 1.15


def scale_values(block, factor):
    def scaled(match):
        numbers = [float(v) for v in match.group(1).split(",")]
        return '"' + ", ".join(f"{v * factor:.6g}" for v in numbers) + '"'

    return re.sub(r'"([-0-9.eE+, ]+)"', scaled, block)


def slow_arc(text, cell, pin, factor=FACTOR):
    """The library text with every delay table of cell's arcs from pin scaled by factor."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    count = 0

    def timing(match):
        nonlocal count
        group = match.group(0)
        if f'related_pin : "{pin}";' not in group:
            return group
        count += 1
        return re.sub(r"(cell_(?:rise|fall) \([^)]*\) \{.*?values \(.*?\);)",
                      lambda table: table.group(1)[:table.group(1).index("values")]
                      + scale_values(table.group(1)[table.group(1).index("values"):], factor),
                      group, flags=re.S)

    body = re.sub(r"timing \(\) \{.*?\n      \}", timing, body, flags=re.S)
    if not count:
        raise ValueError(f"{cell} has no arc from {pin}")
    return text[:start] + body + text[end:]


if __name__ == "__main__":
    library, cell, pin = sys.argv[1:4]
    path = Path(library)
    path.write_text(slow_arc(path.read_text(), cell, pin))
    print(f"scaled the delay tables of {cell} from {pin} by {FACTOR} in {path}")
