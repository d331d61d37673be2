import argparse
import sys
from pathlib import Path

from . import lines, sizing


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


def _value(option, text):
    if text is None:
        return None
    try:
        return sizing.parse_engineering(text)
    except sizing.SizingError as error:
        raise lines.LineError(f"{option}: {error}") from None


def _line(arguments):
    inductance = _value("--inductance", arguments.inductance)
    capacitance = _value("--capacitance", arguments.capacitance)
    resistance = _value("--resistance", arguments.resistance)

    given = (inductance is not None, resistance is not None, capacitance is not None)
    if given == (True, False, True):
        figures = {"z0_ohm": lines.characteristic_impedance(inductance, capacitance),
                   "cutoff_ghz": lines.cutoff_frequency(inductance, capacitance) / 1e9}
    elif given == (False, True, True):
        figures = {"corner_ghz": lines.termination_corner(resistance, capacitance) / 1e9}
    else:
        raise lines.LineError("give --inductance and --capacitance for a line section, "
                              "or --resistance and --capacitance for a termination")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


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

    line = commands.add_parser("line", help="Z0 and cutoff of a line section, or the corner of a termination")
    line.add_argument("--inductance", help="series inductance of one section, e.g. 0.65n")
    line.add_argument("--capacitance", help="shunt capacitance of one section, or the termination bypass")
    line.add_argument("--resistance", help="termination resistance, e.g. 45")
    line.set_defaults(run=_line)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizing.SizingError, lines.LineError) as error:
        print(f"kunline: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
