"""Measurement code for the TITRA amplifier benches.

Each module reads ngspice ASCII raw files and prints its figures as
``name = value`` lines. On any missing, empty, garbled or insufficient input
it prints one line to stderr and exits non-zero, so a bench never reads a
figure from a check that did not run. Any other exception is a fault of the
code, and it propagates with its traceback.
"""

import argparse
import sys


class InputError(ValueError):
    """Missing, empty, garbled or insufficient input, reported as one line."""


class UsageError(InputError):
    pass


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(f"{message} (see {self.prog} --help)")


def run_main(prog, run, argv=None):
    try:
        lines = run(sys.argv[1:] if argv is None else list(argv))
    except InputError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
