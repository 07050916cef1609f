import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from pistil import params, placement

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "primitives"


@dataclass(frozen=True)
class Slot:
    name: str
    label: str


def size(value):
    """A size in um as SPICE text, with no trailing zeros."""
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def slots(primitive):
    """Every finger and dummy in placement order, numbered per pattern letter."""
    numbered, counts = [], {}
    for row in placement.rows_for(primitive):
        for label in row:
            counts[label] = counts.get(label, 0) + 1
            numbered.append(Slot(name=f"{label}{counts[label]}", label=label))
    return numbered


def environment(folder=TEMPLATES):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    env.filters["size"] = size
    return env


def render(primitive):
    values = {"name": primitive.name, "ports": primitive.ports, "slots": slots(primitive), "primitive": primitive}
    if primitive.device:
        values.update(model=primitive.model, w=size(primitive.w), l=size(primitive.l))
    return environment().get_template(f"{primitive.kind}.spice.j2").render(values)


def render_all(parameters):
    """Netlist text of every primitive, keyed by cell name."""
    return {name: render(primitive) for name, primitive in parameters.primitives.items()}


def write(parameters, outdir):
    # Render everything before the first file is written, so a failure leaves
    # the output folder untouched.
    netlists = render_all(parameters)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in netlists.items():
        path = outdir / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.schematic", description="Render primitive schematics.")
    parser.add_argument("params", type=Path, help="primitive parameter set (TOML)")
    parser.add_argument("outdir", type=Path, help="folder for CELL.spice")
    arguments = parser.parse_args(argv)
    try:
        write(params.load(arguments.params), arguments.outdir)
    except params.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
