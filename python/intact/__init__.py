# ---------------------------------------------------------------------------
# __init__.py : INTACT bench measurement package
# ---------------------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path


class CornerError(RuntimeError):
    pass


def corner():
    """Corner that signoff set for this run."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise CornerError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    except ValueError as garbled:
        raise CornerError(f"corner variable is not a number: {garbled}") from None


def run_folder():
    """Run folder that signoff set for this bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise CornerError("SIGNOFF_DIR is not set to a folder; run the bench through signoff")
    return Path(folder)


def run_bench(main, name):
    """Run a bench; every failure goes to stderr and fails the bench."""
    try:
        main()
    except Exception as error:
        print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


def cpu_seconds():
    """CPU time of this bench and every simulator it has run."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (
        resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
