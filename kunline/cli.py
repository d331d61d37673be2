import argparse
import sys
from pathlib import Path

from . import sizing


def _netlist(arguments):
    data = sizing.load(arguments.sizing)
    source = Path(arguments.source)
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise sizing.SizingError(f"netlist {source} does not exist") from None
    result = sizing.substitute(text, data, source=str(source))
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(result)


def _sizing(arguments):
    data = sizing.load(arguments.sizing)
    print(f"generator = {data['generator']}")
    for section in sizing.SECTIONS:
        for key, value in data[section].items():
            print(f"{section}.{key} = {sizing.engineering(value) if not key.endswith('_ng') else value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kunline", description="Sizing of active distributed splitter amplifiers")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="fill a netlist's {section.key} values from the sizing")
    netlist.add_argument("source")
    netlist.add_argument("-o", "--output", required=True)
    netlist.add_argument("--sizing", default=sizing.DEFAULT_PATH)
    netlist.set_defaults(run=_netlist)

    show = commands.add_parser("sizing", help="check the sizing file and print its values")
    show.add_argument("--sizing", default=sizing.DEFAULT_PATH)
    show.set_defaults(run=_sizing)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except sizing.SizingError as error:
        print(f"kunline: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
