# Figures on the unmet list

import re
import string
from collections import Counter

NUMBER_SPEC = re.compile(r"(?:(?P<sign>\+?)\.(?P<places>\d+)f)?")
LOOSE_NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)"
START = r"(?<![\w.])"
END = r"(?!\.?\w)"


class FigureError(Exception):
    pass


class Figure:
    """Print format of one kind of figure, and the patterns that read it back.

    A number field takes either no format spec (an integer) or a fixed number
    of places with an optional plus sign (.3f, +.3f). A word field is named
    with its words. The strict pattern matches exactly what `format` prints.
    The loose pattern matches the same figure with any spacing, case, words
    or number precision, so a quoted figure that has drifted from the print
    format is found and reported instead of being read as free text.
    """

    def __init__(self, template, **words):
        self.template = template
        self.fields = {}
        strict, loose = [], []
        for literal, name, spec, conversion in string.Formatter().parse(template):
            strict.append(re.escape(literal))
            loose += [re.escape(token) for token in re.findall(r"\w+|\S", literal)]
            if name is None:
                continue
            if conversion or not name.isidentifier() or name in self.fields:
                raise FigureError(f"{template!r}: field {name!r} must be a new plain name")
            if name in words:
                self.fields[name] = tuple(words[name])
                strict.append(f"(?P<{name}>{'|'.join(map(re.escape, words[name]))})")
                loose.append(r"\w+")
                continue
            number = NUMBER_SPEC.fullmatch(spec)
            if not number:
                raise FigureError(f"{template!r}: field {name} has format {spec!r}, which is neither an integer "
                                  f"nor a fixed number of places")
            places = number["places"]
            sign = "[+-]" if number["sign"] else "-?"
            self.fields[name] = int if places is None else float
            digits = r"\d+" if places is None else rf"\d+\.\d{{{places}}}"
            strict.append(f"(?P<{name}>{sign}{digits})")
            loose.append(LOOSE_NUMBER)
        if set(words) - set(self.fields):
            raise FigureError(f"{template!r} has no field {sorted(set(words) - set(self.fields))}")
        self.strict = re.compile("".join(strict))
        self.loose = START + r"\s*".join(loose) + END

    def format(self, **values):
        """Printed figure, which must read back as the same figure."""
        text = self.template.format(**values)
        if not self.strict.fullmatch(text):
            raise FigureError(f"figure {text!r} is not in the form {self.template!r}")
        return text

    def parse(self, text):
        """Field values of one printed figure."""
        match = self.strict.fullmatch(text)
        if not match:
            raise FigureError(f"{text!r} is not a figure of the form {self.template!r}")
        return {name: match[name] if isinstance(kind, tuple) else kind(match[name])
                for name, kind in self.fields.items()}


def quoted(text, kinds):
    """Figures of the given kinds in a text, and the pieces that look like one but are not in its form."""
    if not kinds:
        raise FigureError("no figure forms to read with")
    pattern = re.compile("|".join(f"(?:{kind.loose})" for kind in kinds), re.I)
    found, garbled = [], []
    for match in pattern.finditer(text):
        piece = match.group()
        if any(kind.strict.fullmatch(piece) for kind in kinds):
            found.append(piece)
        else:
            garbled.append(piece)
    return found, garbled


def differences(printed, text, kinds):
    """Printed figures that a text lacks, figures it quotes that were not printed, and garbled pieces.

    Repeats count, so a figure printed once and quoted twice is quoted once too often.
    """
    found, garbled = quoted(text, kinds)
    printed, found = Counter(printed), Counter(found)
    return list((printed - found).elements()), list((found - printed).elements()), garbled


def mismatch(printed, text, kinds):
    """What is wrong with the figures of a row, or an empty string when they equal the printed ones."""
    missing, stale, garbled = differences(printed, text, kinds)
    parts = []
    if missing:
        parts.append(f"does not quote the printed {'; '.join(missing)}")
    if stale:
        parts.append(f"quotes {'; '.join(stale)}, which this run does not print")
    if garbled:
        parts.append(f"quotes {'; '.join(garbled)}, which is not in the printed form")
    return ", and ".join(parts)
