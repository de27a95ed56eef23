import argparse
import sys

from .linearity import worst_inl
from .plan import parse_selection, reading_plan, selection_string
from .reach import trim_reach
from .scan import normal_vector, plan_vectors
from .trim import trim
from .values import load_curve, load_readings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester", description="bectrim production trim")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan", help="print the 170 readings as name,address,selection (sel149 first)")
    command = commands.add_parser("scan", help="scan vectors in shifting order: the plan's readings, or normal mode "
                                  "with a selection (sel149 first)")
    command.add_argument("selection", nargs="?")
    command = commands.add_parser("trim", help="selection from a readings CSV (name,current_a)")
    command.add_argument("readings")
    command = commands.add_parser("inl", help="worst endpoint INL of a curve CSV (code,current_a)")
    command.add_argument("curve")
    command = commands.add_parser("reach", help="each unary cell's fixed-group error and trim span from a readings CSV")
    command.add_argument("readings")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "plan":
            print("name,address,selection")
            for reading in reading_plan():
                print(f"{reading.name},{reading.address},{selection_string(reading.selection)}")
        elif arguments.command == "scan":
            if arguments.selection is None:
                print("name,vector")
                for name, vector in plan_vectors():
                    print(f"{name},{vector}")
            else:
                print(normal_vector(parse_selection(arguments.selection)))
        elif arguments.command == "trim":
            result = trim(load_readings(arguments.readings))
            worst = result.worst
            print(f"selection sel149..sel0 {selection_string(result.selection)}")
            print(f"worst cell error {worst.error_lsb:+.4f} LSB in {worst.cell}")
        elif arguments.command == "reach":
            reach = trim_reach(load_readings(arguments.readings))
            print("cell,fixed_error_lsb,low_lsb,high_lsb,at_edge")
            for cell in reach.values():
                print(f"{cell.cell},{cell.fixed_error_lsb:+.4f},{cell.low_lsb:+.4f},{cell.high_lsb:+.4f},"
                      f"{int(cell.at_edge)}")
        else:
            value, code = worst_inl(load_curve(arguments.curve))
            print(f"worst INL {value:.4f} LSB at code {code}")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
