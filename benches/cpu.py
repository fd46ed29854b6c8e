"""Prints the CPU time of a bench and every process it waited for when the bench exits."""

import atexit
import resource
import sys
from pathlib import Path

LINE = "# bench cpu: {:.1f} s"


def seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report():
    print(LINE.format(seconds()), flush=True)


# only a bench run as a script reports, not a test that imports its modules
if Path(sys.argv[0]).resolve().parent == Path(__file__).resolve().parent:
    atexit.register(report)
