import argparse
import os
import sys
from pathlib import Path

from . import lines, sizing

DEFAULT_TRIALS = 600
DEFAULT_SEED = 1

# EXIT STATUS
UNMET = 1
BAD_INPUT = 2
NOT_WRITTEN = 3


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


def _views(arguments):
    from . import views

    try:
        count = views.write(arguments.sizing, arguments.output)
    except OSError as error:
        print(f"kunline: {error}", file=sys.stderr)
        return NOT_WRITTEN
    print(f"kunline: wrote the views of {count} sections in {arguments.output}")
    return 0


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


def _size(arguments):
    from . import sizer

    counts = {}
    for option, text in (("--trials", arguments.trials), ("--seed", arguments.seed)):
        try:
            counts[option] = int(text)
        except ValueError:
            raise sizer.SizerError(f"{option} must be a whole number, not {text!r}") from None
    if counts["--trials"] < 1:
        raise sizer.SizerError(f"--trials must be at least 1, not {counts['--trials']}")
    output = Path(arguments.output)
    if not output.parent.is_dir():
        raise sizer.SizerError(f"the folder of {output} does not exist")

    def report(line):
        print(line, file=sys.stderr, flush=True)

    try:
        outcome = sizer.run(arguments.target, output, counts["--trials"], counts["--seed"],
                            deck_folder=arguments.deck_folder, report=report)
    except sizer.Unmet as unmet:
        print(f"kunline: {unmet}", file=sys.stderr)
        for line in unmet.outcome.misses():
            print(f"  {line}", file=sys.stderr)
        return UNMET
    except sizer.Unmeetable as unmeetable:
        print(f"kunline: {unmeetable}; nothing was searched", file=sys.stderr)
        for line in unmeetable.lines():
            print(f"  {line}", file=sys.stderr)
        return UNMET
    except sizer.WriteError as error:
        print(f"kunline: {error}", file=sys.stderr)
        return NOT_WRITTEN
    print(f"kunline: wrote {output} from {outcome.trials} trials (seed {outcome.seed}) in {outcome.seconds:.0f} s; "
          f"{outcome.design.sections} sections (N_opt {outcome.n_opt:.4g}); worst-corner supply current "
          f"{outcome.supply:.2f} mA; linear equivalent in {outcome.deck}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kunline", description="Sizing of active distributed splitter amplifiers")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="fill a netlist's {section.key} values from the sizing")
    netlist.add_argument("source")
    netlist.add_argument("-o", "--output", required=True)
    netlist.add_argument("--sizing", default=sizing.DEFAULT_PATH)
    netlist.set_defaults(run=_netlist)

    view = commands.add_parser("views", help="write the schematics and benches that follow the section count",
                               epilog=f"exit status: 0 written, {BAD_INPUT} sizing refused, {NOT_WRITTEN} not written")
    view.add_argument("--sizing", default=sizing.DEFAULT_PATH)
    view.add_argument("-o", "--output", required=True, help="folder of the views, e.g. xschem")
    view.set_defaults(run=_views)

    show = commands.add_parser("sizing", help="check the sizing file and print its values")
    show.add_argument("--sizing", default=sizing.DEFAULT_PATH)
    show.set_defaults(run=_sizing)

    line = commands.add_parser("line", help="Z0 and cutoff of a line section, or the corner of a termination")
    line.add_argument("--inductance", help="series inductance of one section, e.g. 0.65n")
    line.add_argument("--capacitance", help="shunt capacitance of one section, or the termination bypass")
    line.add_argument("--resistance", help="termination resistance, e.g. 45")
    line.set_defaults(run=_line)

    size = commands.add_parser("size", help="size the splitter for a target and write the sizing file",
                               epilog=f"exit status: 0 written, {UNMET} target not met, {BAD_INPUT} input refused, "
                                      f"{NOT_WRITTEN} sizing or deck not written")
    size.add_argument("--target", required=True, help="target file, e.g. design/target.toml")
    size.add_argument("-o", "--output", required=True, help="sizing file to write")
    size.add_argument("--trials", default=str(DEFAULT_TRIALS))
    size.add_argument("--seed", default=str(DEFAULT_SEED))
    size.add_argument("--deck-folder", help="folder of the linear-equivalent deck (default: the sizing file's own)")
    size.set_defaults(run=_size)

    arguments = parser.parse_args(argv)

    # One thread for the linear algebra, set before numpy loads, so that a sizing run repeats exactly.
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    from . import bias, devices, model, passives, sizer, spiral, target, views
    errors = (sizing.SizingError, lines.LineError, target.TargetError, sizer.SizerError, model.ModelError,
              passives.PassiveError, spiral.SpiralError, devices.TableError, devices.OutsideTableError,
              bias.BiasError, views.ViewError)
    try:
        status = arguments.run(arguments)
    except errors as error:
        print(f"kunline: {error}", file=sys.stderr)
        return BAD_INPUT
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
