import os
import sys

from .errors import InputError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set")
    return folder


def print_figures(figures, form="%.4f"):
    for name, value in figures:
        print(f"{name} = {form % value}")


def run(main):
    """Call a post script's main; bad input ends it with status 1 and no figure."""
    try:
        main()
    except InputError as error:
        sys.exit(f"error: {error}")
