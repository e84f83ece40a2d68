# ==============================================================================
# markers.py    marker texts a generator writes for the check
# ==============================================================================

import re
from dataclasses import dataclass

from .extraction import CheckError


@dataclass
class Markers:
    ratio:    tuple = None
    connect:  tuple = None
    centroid: bool = False
    ring:     bool = False
    guard:    str = None
    quad:     bool = False
    logic:    bool = False


def ratio_reading(match):
    return tuple(int(part) for part in match.group(1).split(":"))


# first word: pattern, field, reading of the match
FORMS = {
    "ratio":   (re.compile(r"ratio (\d+(?::\d+)+)"), "ratio", ratio_reading),
    "connect": (re.compile(r"connect ((?:series|parallel)(?::(?:series|parallel))*)"), "connect",
                lambda match: tuple(match.group(1).split(":"))),
    "guard":   (re.compile(r"guard ring (ptap|ntap)"), "guard", lambda match: match.group(1)),
}

# whole texts that set a flag
FLAGS = {"centroid": "centroid", "dummy ring": "ring", "quad": "quad", "logic": "logic"}


def parse_markers(texts):
    # texts of other tools on the kit's text layer, such as a cell's name, are not markers
    markers = Markers()
    flag_words = {text.split(" ")[0] for text in FLAGS}
    for text in texts:
        stripped = text.strip()
        word = stripped.split(" ")[0]
        if word in FORMS:
            pattern, field, reading = FORMS[word]
            match = pattern.fullmatch(stripped)
            if not match:
                raise CheckError(f"unreadable marker text '{text}'")
            if getattr(markers, field) is not None:
                raise CheckError(f"more than one {word} marker")
            setattr(markers, field, reading(match))
        elif stripped in FLAGS:
            setattr(markers, FLAGS[stripped], True)
        elif word in flag_words:
            raise CheckError(f"unreadable marker text '{text}'")
    if markers.ratio and min(markers.ratio) < 1:
        raise CheckError(f"marker ratio '{':'.join(map(str, markers.ratio))}' has a zero part")
    return markers
