import re
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


def corner_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        found = re.fullmatch(r"corner (\S+)", line.strip())
        if found:
            name = found.group(1)
            if name in sections:
                raise ReportError(f"corner {name} is reported twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return sections


def value(lines, label, pattern=NUMBER):
    """The number after label on its own line; a line that holds anything else fails."""
    found = [line.strip() for line in lines if line.strip().startswith(label + " ")]
    if not found:
        raise ReportError(f"no line '{label}' in the report")
    if len(found) > 1:
        raise ReportError(f"'{label}' appears {len(found)} times")
    text = found[0][len(label):].strip()
    if not re.fullmatch(pattern, text):
        raise ReportError(f"'{label}' holds '{text}', not a number")
    return float(text)


def parse(text):
    sections = corner_sections(text)
    missing = [corner for corner in CORNERS if corner not in sections]
    if missing:
        raise ReportError(f"no section for corner {', '.join(missing)}")

    setup = {corner: value(sections[corner], "setup slack") for corner in CORNERS}
    hold = {corner: value(sections[corner], "hold slack") for corner in CORNERS}

    # the counts and the area follow the last corner's section
    lines = text.splitlines()
    drc = value(lines, "route drc violations", r"\d+")
    antenna = value(lines, "antenna violations", r"\d+")
    return {
        "route_violations": int(drc + antenna),
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "setup_corner": min(setup, key=setup.get),
        "hold_corner": min(hold, key=hold.get),
        "cells": int(value(lines, "cells", r"\d+")),
        "core_area_um2": value(lines, "core area"),
    }


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return parse(path.read_text())
