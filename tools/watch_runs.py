"""Progress of a signoff sim."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pormeas.runs import watch  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="Run a signoff sim command and print a line on stderr as each of its runs "
                    "starts and finishes; exit with the command's status.")
    parser.add_argument("--label", required=True, help="word that opens every line")
    parser.add_argument("--runs", required=True, help="spec folder that the command's runs are written to")
    parser.add_argument("--log", help="file for the command's output (default: this stdout)")
    parser.add_argument("--total", type=int, help="number of runs expected")
    parser.add_argument("--show", default="", help="figures to print for a finished run, with commas between")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- signoff sim ...")
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command after --")
    show = [name for name in args.show.split(",") if name]
    return watch(command, args.runs, args.label, args.log, args.total, show)


if __name__ == "__main__":
    sys.exit(main())
