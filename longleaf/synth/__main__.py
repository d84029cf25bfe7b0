import argparse
import pathlib
import sys

from longleaf.synth import design, values


def run(path):
    spec = design.read(path)
    result = design.synthesize(spec)
    result.loads = design.heaviest(result)
    result.faults = design.predict(result, result.loads)
    result.area = design.study(result)
    return result


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.synth", description="leapfrog values, predistortion, bank sizing, loads and fault predictions of lpf6")
    parser.add_argument("prototype")
    parser.add_argument("--values", required=True, help="the unrounded values to write")
    parser.add_argument("--out", help="the parameter file to render from them")
    parser.add_argument("--doc", help="the reStructuredText tables to render from them")
    arguments = parser.parse_args()
    try:
        result = run(arguments.prototype)
        pathlib.Path(arguments.values).write_text(values.dumps(values.collect(result, arguments.prototype), arguments.prototype))
        if arguments.out:
            values.render(arguments.values, arguments.out, arguments.doc)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
