import os
import sys


def run_folder(name, argv):
    """The run folder from the command line or from signoff's SIGNOFF_DIR; None after a message."""
    arguments = sys.argv[1:] if argv is None else argv
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
    return folder or None
