"""Output of signoff sim"""

import re
from dataclasses import dataclass, field

from benches.crossings import FIGURE, ParseError, parse_value

NOT_SIGNOFF = "Not a sign-off."
SCHEMATIC = re.compile(r"Schematic of (?P<cells>[\w]+(?:, [\w]+)*);")
AT_VALUE = re.compile(r"(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)")


@dataclass
class Summary:
    """One bench at one corner and one point of an --at sweep."""

    bench: str
    corner: str
    at: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    error: str = ""

    def figure(self, name):
        """The single value printed under name, or a ParseError."""
        values = self.figures.get(name)
        if values is None:
            raise ParseError(f"{self.bench} at {self.corner}{self.where()} printed no {name}")
        if len(values) != 1 or values[0] is None:
            raise ParseError(f"{self.bench} at {self.corner}{self.where()} printed {name} as {values}, not one number")
        return values[0]

    def where(self):
        return "".join(f" {name}={value}" for name, value in self.at.items())


@dataclass
class Printed:
    summaries: list
    schematic: list


def _summary(bench, corner, at, body):
    summary = Summary(bench, corner, {})
    for part in at.split():
        match = AT_VALUE.fullmatch(part)
        summary.at[match["name"]] = match["value"]
    if not FIGURE.match(body):
        summary.error = body
        return summary
    for part in body.split(", "):
        match = FIGURE.fullmatch(part)
        if not match:
            raise ParseError(f"{part!r} is not a figure, in {bench} at {corner}")
        summary.figures[match["name"]] = parse_value(match["value"])
    return summary


def parse(text, benches, corner):
    """The summaries of the given benches at one corner and the cells simulated from their schematics."""
    label = re.compile(rf"(?P<bench>{'|'.join(re.escape(bench) for bench in benches)}) {re.escape(corner)}"
                       r"(?P<at>(?: [A-Za-z_]\w*=\S+)*): (?P<body>.*)")
    summaries = []
    schematic = None
    for line in text.splitlines():
        if not line.strip() or line.startswith("row "):
            continue

        # note the netlists of the run
        if line.startswith(NOT_SIGNOFF):
            if schematic is not None:
                raise ParseError(f"a second closing line: {line!r}")
            found = SCHEMATIC.search(line)
            schematic = found["cells"].split(", ") if found else []
            continue

        # read one summary a bench and point
        match = label.fullmatch(line)
        if not match:
            raise ParseError(f"unexpected line: {line!r}")
        summary = _summary(match["bench"], corner, match["at"], match["body"])
        if any(seen.bench == summary.bench and seen.at == summary.at for seen in summaries):
            raise ParseError(f"a second summary of {summary.bench} at {corner}{summary.where()}")
        summaries.append(summary)

    if schematic is None:
        raise ParseError("signoff sim did not say which netlists it simulated")
    return Printed(summaries, schematic)


def describe_netlists(cells, schematic):
    """Which cells were simulated from their extracted layouts and which from their schematics."""
    unknown = [cell for cell in schematic if cell not in cells]
    if unknown:
        raise ParseError(f"signoff sim named cells outside the library: {', '.join(unknown)}")
    extracted = [cell for cell in cells if cell not in schematic]
    parts = []
    if extracted:
        parts.append(f"{_join(extracted)} from {'its' if len(extracted) == 1 else 'their'} extracted "
                     f"layout{'' if len(extracted) == 1 else 's'}")
    if schematic:
        parts.append(f"{_join(schematic)} from {'its' if len(schematic) == 1 else 'their'} "
                     f"schematic{'' if len(schematic) == 1 else 's'}")
    return ", ".join(parts)


def _join(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
