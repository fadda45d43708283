"""Defaults of the Verilog-A model: written from the model bench's typical fit, and read back."""

import math
import re
import sys
from pathlib import Path

from . import fit
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "romtia_afe.va"

# The dark offsets fit to well under a nanovolt, so their relative
# difference is numerical noise. They are compared against 1 mV instead.
FLOORS = {"offset_high": 1e-3, "offset_low": 1e-3}

_PARAMETER = re.compile(
    r"^(?P<head>\s*parameter\s+real\s+(?P<name>\w+)\s*=\s*)(?P<value>[^\s;]+)(?P<tail>.*)$")


def read(text):
    """Default of every real parameter of the module."""
    values = {}
    for line in text.splitlines():
        match = _PARAMETER.match(line)
        if not match:
            continue
        name, literal = match.group("name"), match.group("value")
        try:
            value = float(literal)
        except ValueError:
            raise MeasureError(f"parameter {name} = {literal} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        if name in values:
            raise MeasureError(f"parameter {name} is declared twice")
        values[name] = value
    if not values:
        raise MeasureError("no real parameter in the model")
    return values


def literal(value):
    """Five significant digits, with an exponent in steps of three outside 0.01 to 10000."""
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.5g}"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3)
    mantissa = float(f"{value / 10 ** exponent:.5g}")
    if abs(mantissa) >= 1000:
        mantissa /= 1000
        exponent += 3
    text = f"{mantissa:.5g}"
    return text if exponent == 0 else f"{text}e{exponent}"


def write(text, values):
    """The module's text with each named default replaced; every name must be a parameter."""
    missing = set(values) - set(read(text))
    if missing:
        raise MeasureError(f"not parameters of the model: {sorted(missing)}")
    lines = []
    for line in text.splitlines(keepends=True):
        match = _PARAMETER.match(line.rstrip("\n"))
        if match and match.group("name") in values:
            value = values[match.group("name")]
            line = match.group("head") + literal(value) + match.group("tail") + line[len(line.rstrip("\n")):]
        lines.append(line)
    return "".join(lines)


def furthest(defaults, fitted):
    """The fitted parameter whose default lies furthest from it, and that distance in %.

    Every fitted value must be there and have a default.
    """
    if not fitted:
        raise MeasureError("no fitted parameter")
    worst = None
    for name, value in fitted.items():
        if value is None:
            raise MeasureError(f"{name} was not fitted")
        if name not in defaults:
            raise MeasureError(f"{name} has no default in the model")
        scale = max(abs(value), FLOORS.get(name, 0))
        if scale == 0:
            raise MeasureError(f"{name} is fitted as zero")
        distance = abs(defaults[name] - value) / scale * 100
        if worst is None or distance > worst[1]:
            worst = (name, distance)
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m romtia_measure.model_defaults RUN_FOLDER [MODEL.va]", file=sys.stderr)
        return 2
    folder, model = Path(argv[0]), Path(argv[1]) if len(argv) == 2 else MODEL
    try:
        parameters, extra = fit.fit(folder)
        if extra["unsettled"]:
            raise MeasureError("the fit is incomplete: " + "; ".join(extra["unsettled"]))
        fitted = {name: value for name, value in parameters.items() if value is not None}
        text = write(model.read_text(), fitted)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    model.write_text(text)
    print(f"{model}: {len(fitted)} defaults from the fit in {folder}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
