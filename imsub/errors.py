"""Imsub input errors."""


class InputError(Exception):
    """An input that cannot be read, or a check that cannot run (exit status 2).

    The message is one line and names the file, and the line where there is one.
    """
