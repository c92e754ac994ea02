class InputError(Exception):
    """A missing, empty, garbled or out-of-range input."""
