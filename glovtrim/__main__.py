import argparse
import sys
from dataclasses import asdict

from .boxtc import box_tc_ppm
from .errors import TrimError
from .fit import fit_table
from .ladder import load_ladders
from .table import read_table


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="glovtrim", description="GLOV TC trim fit")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="fit the A2 and A3 codes on one temperature sweep")
    fit.add_argument("table")
    fit.add_argument("--ladders", required=True, help="ladder table (TOML)")
    fit.add_argument("--step", type=int, default=8, help="code step of vref_a2 and vref_a3")

    tc = commands.add_parser("tc", help="box TC of one column")
    tc.add_argument("table")
    tc.add_argument("--column", required=True)
    return parser.parse_args(argv)


def run(arguments):
    table = read_table(arguments.table)
    if arguments.command == "tc":
        sweep = table.columns(arguments.column)
        return [("tc_ppm", box_tc_ppm(sweep["temp_c"], sweep[arguments.column]))]

    trim = fit_table(table, load_ladders(arguments.ladders), arguments.step)
    return list(asdict(trim).items())


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = run(arguments)
    except TrimError as error:
        print(f"glovtrim: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
